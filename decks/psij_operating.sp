* uvdrop jitter extraction: operating-point variables of {count} devices at {time}, {corner}
{header}
.option {options}

{devices}

.control
pre_osdi {osdi}
set num_threads=1
set numdgt=12
op
{prints}
.endc
.end
