suffix = "_ASAP7_75t_R"

[cells.INVx1]
kit_liberty = "INVBUF"
pins = ["VSS", "VDD", "A", "Y"]
area = 0.04374
functions = { Y = "!(A" }

[omit]
