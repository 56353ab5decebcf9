* uvdrop carry check: {cell} CON to SN under {when}, slew {slew} ps, load {load} fF, at {corner}
.include {models}
.include {netlist}
.temp {temp}
.option {options}
vdd VDD 0 {vdd}
vss VSS 0 0
va A 0 {a}
vb B 0 {b}
vci CI 0 {ci}
vcon CON 0 pwl(0 {con_start} {ramp_start} {con_start} {ramp_end} {con_end})
xdut {ports} {full_name}
cload_con CON 0 {load}f
cload_sn SN 0 {load}f
.nodeset v(SN)={sn_start}
.tran {step} {stop} 0 {step}
.meas tran delay trig v(CON) val={con_trip} {con_edge}=1 targ v(SN) val={sn_trip} {sn_edge}=last
.meas tran slew trig v(SN) val={slew_first} {sn_edge}=last targ v(SN) val={slew_second} {sn_edge}=last
.meas tran initial find v(SN) at={ramp_start}
.meas tran final find v(SN) at={final_at}
.control
pre_osdi {osdi}
set num_threads=1
run
.endc
.end
