* FAx1 A to SN with B high and CI low, A rising in 20 ps (10% to 90%), CON and SN loaded apart, delay by meas
.include {models}
.include {netlist}
.temp {temp}
.option {options}
vdd vdd 0 {vdd}
vss vss 0 0
va a 0 pwl(0 0 10p 0 35p {vdd})
vb b 0 {vdd}
vci ci 0 0
xfa vss vdd a b ci con sn FAx1_ASAP7_75t_R
ccon con 0 {con_load}f
csn sn 0 {sn_load}f
.nodeset v(con)={vdd} v(sn)=0
.control
pre_osdi {osdi}
set num_threads=1
tran 0.05p 300p 0 0.05p
meas tran sum_delay trig v(a) val={half} rise=1 targ v(sn) val={half} rise=1
meas tran carry_delay trig v(a) val={half} rise=1 targ v(con) val={half} fall=1
.endc
.end
