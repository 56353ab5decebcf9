* uvdrop ecsm check: {driver} {driver_arc} into {receiver} {receiver_arc}, driver input {input_edge}, slew {slew} ps, receiver model {first} and {second} fF, receiving pin {load} fF, at {corner}
.include {models}
{netlists}
.temp {temp}
.option {options}
vdd VDD 0 {vdd}
vss VSS 0 0
* direct: the driver cell, its input a ramp of the library's thresholds, drives the receiver
vin din 0 pwl(0 {in_start} {ramp_start} {in_start} {ramp_end} {in_end})
xdriver {driver_ports} {driver_full_name}
{driver_loads}
xdirect {direct_ports} {receiver_full_name}
{direct_loads}
* playback: the driver's ECSM waveform through the receiving arc's receiver model
vplay play 0 pwl({playback})
xplay {playback_ports} {receiver_full_name}
{playback_loads}
* ramp: a straight ramp with the driver's NLDM delay and transition at the receiving pin's capacitance
vramp ramp 0 pwl({ramp})
xramp {ramp_ports} {receiver_full_name}
{ramp_loads}
{nodesets}
.control
pre_osdi {osdi}
set num_threads=1
tran {step} {stop} 0 {step}
write {raw} {vectors}
.endc
.end
