* uvdrop leakage run: control lines of one static input state, placed in the pins deck
destroy all
{source_alters}
option abstol={leakage_abstol}
op
let {name} = -i(vdd) * {vdd}
print {name}
option abstol={abstol}
