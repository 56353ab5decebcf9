* INVx1 schematic netlist with its output held at VDD by 10 ohm, so that no output edge crosses a level
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
N0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
N1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
rhold Y VDD 10
.ends
