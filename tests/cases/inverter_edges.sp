* INVx1 rising then falling input, output level crossings timed by meas at a 0.05 ps step
.include {models}
.include {netlist}
.temp {temp}
vdd vdd 0 {vdd}
vss vss 0 0
va a 0 pwl(0 0 {rise_start}p 0 {rise_end}p {vdd} {fall_start}p {vdd} {fall_end}p 0)
xinv vss vdd a y INVx1_ASAP7_75t_R
cy y 0 {load}f
.control
pre_osdi {osdi}
set num_threads=1
tran 0.05p {stop}p 0 0.05p
meas tran input_rise when v(a)={half} rise=1
meas tran input_fall when v(a)={half} fall=1
{measurements}
.endc
.end
