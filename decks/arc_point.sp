* uvdrop arc point: control lines of one slew and load, placed in the arc transient
destroy all
alter @vin[pwl] = [ 0 {start} {ramp_start} {start} {ramp_end} {end} ]
{load_alters}
tran {step} {stop} 0 {step}
wrdata {waveform} v({output})
wrdata {current} i(vin)
