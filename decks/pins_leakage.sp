* uvdrop leakage run: control lines of one static input state, placed in the pins deck
destroy all
{source_alters}
op
let {name} = -i(vdd) * {vdd}
print {name}
