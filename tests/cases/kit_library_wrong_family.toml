# XNOR2xp5 is named under INVBUF, whose kit library does not hold it.

suffix = "_ASAP7_75t_R"

[cells.INVx1]
kit_liberty = "INVBUF"
pins = ["VSS", "VDD", "A", "Y"]
area = 0.04374
functions = { Y = "!A" }

[cells.XNOR2xp5]
kit_liberty = "INVBUF"
pins = ["VSS", "VDD", "A", "B", "Y"]
area = 0.13122
functions = { Y = "!(A ^ B)" }
