* Kit-style cells for the fin count of the device report

.subckt INVx2_ASAP7_75t_R VSS VDD A Y
*
* VSS VSS
* VDD VDD
*
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 VSS A Y VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.027
M2 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
M3 VDD A Y VDD pmos_rvt L=2e-08 W=8.1e-08
+ nfin=3 $X=0.125 $Y=0.162
.ends

.subckt SKEWx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M1 Y A VDD VDD pmos_rvt L=2e-08 W=1.08e-07 nfin=4 $X=0.071 $Y=0.162
.ends

.subckt NAND2x1_ASAP7_75t_R VSS VDD A B Y
M0 Y A N1 VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M1 N1 B VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.027
M2 Y A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.162
M3 Y B VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.162
.ends

.subckt NOR2x1_ASAP7_75t_R VSS VDD A B Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M1 Y B VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.027
M2 N1 A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.162
M3 Y B N1 VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.162
.ends

.subckt LONGx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=3e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
.ends

.subckt NOFINx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 $X=0.071 $Y=0.162
.ends

.subckt PULLDOWNx1_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
.ends
