* Cell that calls a subcircuit absent from the file
.subckt DEMOx1_ASAP7_75t_R VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 nfin=3
M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 nfin=3
x_PM_DEMOx1_ASAP7_75t_R%Y vss Y N_M0_d N_M1_d PM_DEMOx1_ASAP7_75t_R%Y
.ends
