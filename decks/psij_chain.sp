* uvdrop jitter chain: INVx1 to INVx8 at {corner}, {title}
{header}
.option {options}
{netlist}

* clean supply, then the supply noise in series from vddc to vddn
vdd vddc 0 {vdd}
{supply_sources}

* ground noise in series from the clean ground to vssn
{ground_sources}

* data input against the clean ground
{input_source}

x1 vssn vddn in n1 {stage1}
x2 vssn vddn n1 n2 {stage2}
x3 vssn vddn n2 n3 {stage3}
x4 vssn vddn n3 out {stage4}
cload out 0 {load}

{saves}
.tran {max_step} {stop} 0 {max_step}
.control
pre_osdi {osdi}
set num_threads=1
run
write {raw}
.endc
.end
