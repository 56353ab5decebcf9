* drain current of one device at its terminal voltages and 1 mV either side on its gate and its drain
{header}
.option reltol=1e-6 vntol=1e-9 abstol=1e-15
vd d 0 {drain}
vg g 0 {gate}
vs s 0 {source}
vb b 0 {bulk}
n1 d g s b {model} {parameters}
.control
pre_osdi {osdi}
set num_threads=1
set numdgt=12
alter vg dc = {gate_up}
op
echo current gate_up
print i(vd)
destroy all
alter vg dc = {gate_down}
op
echo current gate_down
print i(vd)
destroy all
alter vg dc = {gate}
alter vd dc = {drain_up}
op
echo current drain_up
print i(vd)
destroy all
alter vd dc = {drain_down}
op
echo current drain_down
print i(vd)
destroy all
.endc
.end
