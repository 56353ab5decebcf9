* The first chain of the dcalc sample netlist alone, INVx1 into INVx1 into INVx1 and 2 fF, timed by meas
.include {models}
.include {netlist}
.temp {temp}
.option {options}
vdd VDD 0 {vdd}
vss VSS 0 0
vu1_in u1_in 0 pwl(0 0 20p 0 45p {vdd} 345p {vdd} 370p 0)
xu1_drive VSS VDD u1_in u1_a INVx1_ASAP7_75t_R
xu1 VSS VDD u1_a u1_y INVx1_ASAP7_75t_R
xu1_receive_y VSS VDD u1_y u1_y_out INVx1_ASAP7_75t_R
cu1_y_out u1_y_out 0 2f
.nodeset v(u1_a)={vdd} v(u1_y)=0 v(u1_y_out)={vdd}
.tran 0.2p 670p 0 0.2p
.meas tran drive_delay_rise trig v(u1_in) val={half} rise=1 targ v(u1_a) val={half} fall=1
.meas tran drive_slew_rise trig v(u1_a) val={high} fall=1 targ v(u1_a) val={low} fall=1
.meas tran dut_delay_rise trig v(u1_a) val={half} fall=1 targ v(u1_y) val={half} rise=1
.meas tran dut_slew_rise trig v(u1_y) val={low} rise=1 targ v(u1_y) val={high} rise=1
.meas tran receive_delay_rise trig v(u1_y) val={half} rise=1 targ v(u1_y_out) val={half} fall=1
.meas tran receive_slew_rise trig v(u1_y_out) val={high} fall=1 targ v(u1_y_out) val={low} fall=1
.meas tran drive_delay_fall trig v(u1_in) val={half} fall=1 targ v(u1_a) val={half} rise=1
.meas tran drive_slew_fall trig v(u1_a) val={low} rise=1 targ v(u1_a) val={high} rise=1
.meas tran dut_delay_fall trig v(u1_a) val={half} rise=1 targ v(u1_y) val={half} fall=1
.meas tran dut_slew_fall trig v(u1_y) val={high} fall=1 targ v(u1_y) val={low} fall=1
.meas tran receive_delay_fall trig v(u1_y) val={half} fall=1 targ v(u1_y_out) val={half} rise=1
.meas tran receive_slew_fall trig v(u1_y_out) val={low} rise=1 targ v(u1_y_out) val={high} rise=1
.control
pre_osdi {osdi}
set num_threads=1
run
.endc
.end
