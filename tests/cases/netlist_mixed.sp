* R-flavour file that holds one SL device in a second cell
.subckt DEMOx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3
.ends

.subckt DEMOx2_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
M1 Y A VDD VDD pmos_slvt L=2e-08 nfin=3
.ends
