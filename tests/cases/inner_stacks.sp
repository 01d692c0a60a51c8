* Kit-style extracted netlists of R-flavour cells for the inner-net tests

.subckt PM_NAND2_T%6 vss 1 2 3
c1 1 vss 0.0008f
r1 2 1 0.209877 $w=8.1e-08 $l=1.7e-08 $layer=N_src_drn
r2 3 1 0.209877 $w=8.1e-08 $l=1.7e-08 $layer=N_src_drn
.ends

.subckt PM_NAND2_T%A vss 5 1 3
c1 1 vss 0.0121f
r1 5 1 2.5
r2 1 3 10.36
.ends

.subckt PM_NAND2_T%B vss 4 1
c1 1 vss 0.0098f
r1 4 1 2.5
.ends

.subckt PM_NAND2_T%Y vss 9 2 4 6
c1 2 vss 0.0088f
r1 9 2 0.179
r2 9 4 0.179
r3 9 6 0.179
.ends

* The stack node N_6_1 comes first in the call but is no device end, and
* the pMOS of B is gated straight from the pin.
.subckt NAND2_T VSS VDD A B Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g N_M1_s VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.027
M2 N_M2_d N_M2_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.189
M3 VDD B N_M3_s VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.189
x_PM_NAND2_T%6 vss N_6_1 N_M1_s N_M0_d PM_NAND2_T%6
cc_1 N_6_1 N_M0_g 0.016873f $X=0.108 $Y=0.0675
x_PM_NAND2_T%A vss A N_M0_g N_M2_g PM_NAND2_T%A
x_PM_NAND2_T%B vss B N_M1_g PM_NAND2_T%B
x_PM_NAND2_T%Y vss Y N_M1_d N_M2_d N_M3_s PM_NAND2_T%Y
.ends

* two stack nodes where the schematic has one
.subckt SPLIT_T VSS VDD A B Y
M0 noxref_1 N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y N_M1_g noxref_1 VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M2 noxref_2 N_M2_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M3 Y N_M3_g noxref_2 VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M4 Y A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
M5 Y B VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
x_PM_SPLIT_T%A vss A N_M0_g N_M2_g PM_SPLIT_T%A
x_PM_SPLIT_T%B vss B N_M1_g N_M3_g PM_SPLIT_T%B
.ends

* the upper nMOS gated from A instead of B
.subckt CROSSED_T VSS VDD A B Y
M0 noxref_1 N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y N_M1_g noxref_1 VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M2 Y A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
M3 Y B VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
x_PM_CROSSED_T%A vss A N_M0_g N_M1_g PM_CROSSED_T%A
.ends

* one stack node where the schematic has two
.subckt TWIN_T VSS VDD A B Y
M0 noxref_1 N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y N_M1_g noxref_1 VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M2 noxref_1 N_M2_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M3 Y N_M3_g noxref_1 VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M4 Y A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
M5 Y B VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
x_PM_TWIN_T%A vss A N_M0_g N_M2_g PM_TWIN_T%A
x_PM_TWIN_T%B vss B N_M1_g N_M3_g PM_TWIN_T%B
.ends

* the lower nMOS gated from the inner net of an inverter
.subckt GATED_T VSS VDD A B Y
M0 noxref_3 N_M0_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 noxref_3 N_M1_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M2 noxref_1 noxref_3 VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M3 Y B noxref_1 VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_GATED_T%A vss A N_M0_g N_M1_g PM_GATED_T%A
.ends
