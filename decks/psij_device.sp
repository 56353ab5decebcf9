* uvdrop jitter extraction: admittance of {device} ({model}) at {count} samples, {corner}
{header}
.option {options}

* terminal voltages of the sample, altered before each analysis
vdc_d d 0 0
vdc_g g 0 0
vdc_s s 0 0
vdc_b b 0 0

* one copy of the device for each driven terminal, with a source in series with every terminal
{copies}

.control
pre_osdi {osdi}
set num_threads=1
set numdgt=12
{analyses}
.endc
.end
