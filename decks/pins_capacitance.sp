* uvdrop pin capacitance run: control lines of one input edge under one state, placed in the pins deck
destroy all
{source_alters}
tran {step} {stop} 0 {step}
meas tran {name} integ i(v{pin}) from=0 to={stop}
meas tran {name}_trip integ i(v{pin}) from=0 to={trip}
