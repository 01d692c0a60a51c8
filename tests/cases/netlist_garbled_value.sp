* Kit-style cell with a letter l in place of a 1 in a coupling capacitor

.subckt PM_DEMOx1_ASAP7_75t_R%A vss 7 3 5 1
c1 1 vss 0.0121f
c2 3 vss 0.0433f
r1 7 1 2.5 $w=8.1e-08 $l=1.2e-08 $layer=M1 $thickness=3.6e-08
r2 1 3 10.36
r3 1 5 10.36
.ends

.subckt PM_DEMOx1_ASAP7_75t_R%Y vss 9 2 4
c1 2 vss 0.0088f
r1 9 2 0.179
r2 9 4 0.179
.ends

.subckt DEMOx1_ASAP7_75t_R VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_DEMOx1_ASAP7_75t_R%A vss A N_M0_g N_M1_g PM_DEMOx1_ASAP7_75t_R%A
x_PM_DEMOx1_ASAP7_75t_R%Y vss Y N_M0_d N_M1_d PM_DEMOx1_ASAP7_75t_R%Y
cc_1 N_M0_d N_M0_g 0.05463l7f $X=0.0935 $Y=0.0675
.ends
