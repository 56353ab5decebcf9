* FAx1 netlist whose one nMOS names the model nokit, which no model card defines
.subckt FAx1_ASAP7_75t_R VSS VDD A B CI CON SN
N0 SN CON VSS VSS nokit L=2e-08 nfin=3
.ends
