* uvdrop dcalc check: {module} at {corner}, each switching port rising and falling at its own transition, {slew} ps
* trip points of the library: {trip_points}
.include {models}
{includes}
.temp {temp}
.option {options}
vdd VDD 0 {vdd}
vss VSS 0 0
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
