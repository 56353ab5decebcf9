* INVx1 chain of seven stages, each driving four INVx1, each other receiver driving two INVx1, timed by meas at a 0.1 ps step
.include {models}
.include {netlist}
.temp {temp}
.option {options}
vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 pwl(0 {start} {ramp_start}p {start} {ramp_end}p {end})
.subckt branch a vdd vss
xfan vss vdd a m INVx1_ASAP7_75t_R
xload1 vss vdd m o1 INVx1_ASAP7_75t_R
xload2 vss vdd m o2 INVx1_ASAP7_75t_R
.ends
.subckt stage a y vdd vss
xinv vss vdd a y INVx1_ASAP7_75t_R
xbranch1 y vdd vss branch
xbranch2 y vdd vss branch
xbranch3 y vdd vss branch
.ends
xstage1 in n1 vdd vss stage
xstage2 n1 n2 vdd vss stage
xstage3 n2 n3 vdd vss stage
xstage4 n3 n4 vdd vss stage
xstage5 n4 n5 vdd vss stage
xstage6 n5 n6 vdd vss stage
xstage7 n6 n7 vdd vss stage
xlast n7 vdd vss branch
.control
pre_osdi {osdi}
set num_threads=1
tran 0.1p {stop}p 0 0.1p
meas tran cross2 when v(n2)={middle} {edge_even}=1
meas tran cross3 when v(n3)={middle} {edge_odd}=1
meas tran cross4 when v(n4)={middle} {edge_even}=1
meas tran cross5 when v(n5)={middle} {edge_odd}=1
meas tran cross6 when v(n6)={middle} {edge_even}=1
.endc
.end
