* uvdrop FO4 chain of {cell} at {corner}, input {edge} at {slew} ps
* {stages} stages, each driving {fanout} receivers, each other receiver driving {branch} with open outputs
.include {models}
.include {netlist}
.temp {temp}
.option {options}
vdd VDD 0 {vdd}
vss VSS 0 0
{ramp}
{instances}
{nodesets}
{saves}
.tran {step} {stop} 0 {step}
.control
pre_osdi {osdi}
set num_threads=1
run
write {raw}
.endc
.end
