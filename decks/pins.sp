* uvdrop pin capacitance and leakage: {cell} at {corner}, runs starting from {state}
.include {models}
.include {netlist}
.temp {temp}
.option {options}
vdd VDD 0 {vdd}
vss VSS 0 0
{input_sources}
xdut {ports} {full_name}
{loads}
{nodesets}
.control
pre_osdi {osdi}
set num_threads=1
{runs}
.endc
.end
