* INVx1 schematic netlist whose nMOS names the model nokit, which no model card defines
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
N0 Y A VSS VSS nokit L=2e-08 nfin=3
N1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
.ends
