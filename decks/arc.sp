* uvdrop arc transient: {cell} {arc}, input {input_edge}, at {corner}
.include {models}
.include {netlist}
.temp {temp}
.option {options}
vdd VDD 0 {vdd}
vss VSS 0 0
vin {related} 0 pwl(0 {start} 10p {start} 20p {end})
{side_sources}
xdut {ports} {full_name}
{loads}
{nodesets}
.control
pre_osdi {osdi}
set num_threads=1
{points}
.endc
.end
