* uvdrop timed path {number} of {module} at {corner}, from {start} to {end}, input transition {slew} ps
* deck: {source}
.include {models}
{includes}
.temp {temp}
.option {options}
vdd VDD 0 {vdd}
vss VSS 0 0
{ramp}
{sources}
{instances}
{loads}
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
