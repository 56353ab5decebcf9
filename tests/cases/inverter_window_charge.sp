* INVx1 pin A along one straight ramp, charge of the input source between the input's slew trip points timed by meas at a 0.05 ps step
.include {models}
.include {netlist}
.temp {temp}
.option {options}
vdd vdd 0 {vdd}
vss vss 0 0
va a 0 pwl(0 {start} {ramp_start}p {start} {ramp_end}p {end})
xinv vss vdd a y INVx1_ASAP7_75t_R
cy y 0 {load}f
.nodeset v(y)={output_start}
.control
pre_osdi {osdi}
set num_threads=1
tran 0.05p {stop}p 0 0.05p
meas tran first_crossing when v(a)={first_level} {edge}=1
meas tran last_crossing when v(a)={last_level} {edge}=1
meas tran window_charge integ i(va) from=$&first_crossing to=$&last_crossing
.endc
.end
