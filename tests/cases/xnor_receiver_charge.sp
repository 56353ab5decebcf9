* XNOR2xp5 pin A along one straight ramp with B high, charge of the input source timed by meas at a 0.05 ps step
.include {models}
.include {netlist}
.temp {temp}
.option {options}
vdd vdd 0 {vdd}
vss vss 0 0
va a 0 pwl(0 {start} {ramp_start}p {start} {ramp_end}p {end})
vb b 0 {vdd}
xdut vss vdd a b y XNOR2xp5_ASAP7_75t_R
cy y 0 {load}f
.nodeset v(y)={output_start}
.control
pre_osdi {osdi}
set num_threads=1
tran 0.05p {stop}p 0 0.05p
meas tran before_trip integ i(va) from={lower}p to={trip}p
meas tran after_trip integ i(va) from={trip}p to={upper}p
meas tran up_to_trip integ i(va) from=0 to={trip}p
.endc
.end
