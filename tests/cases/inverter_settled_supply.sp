* Two INVx1 on separate supplies, one switched to input 1 and one to input 0, supply current long after the edge
.include {models}
.include {netlist}
.temp {temp}
* Keep the current tolerance far below the leakage of a few tens of pA, since the default 1 pA is 2% of it.
.option abstol=1e-14 reltol=1e-4
vhigh vdd_high 0 {vdd}
vlow vdd_low 0 {vdd}
vss vss 0 0
va_high a_high 0 pwl(0 0 20p 0 45p {vdd})
va_low a_low 0 pwl(0 {vdd} 20p {vdd} 45p 0)
xhigh vss vdd_high a_high y_high INVx1_ASAP7_75t_R
xlow vss vdd_low a_low y_low INVx1_ASAP7_75t_R
.control
pre_osdi {osdi}
set num_threads=1
tran 1p 4n 0 1p
meas tran high_early avg i(vhigh) from=1.8n to=2n
meas tran high_late avg i(vhigh) from=3.8n to=4n
meas tran low_early avg i(vlow) from=1.8n to=2n
meas tran low_late avg i(vlow) from=3.8n to=4n
.endc
.end
