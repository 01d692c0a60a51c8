* Schematic netlists written for the stack-side tests, in the kit's CDL form
.SUBCKT INV_T A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS
.SUBCKT NAND2_T A B VDD VSS Y
MM3 net16 A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM2 Y B net16 VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y B VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM0 Y A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
.ENDS
.SUBCKT NAND3_T A B C VDD VSS Y
MM5 n1 A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM4 n2 B n1 VSS nmos_rvt w=81.0n l=20n nfin=3
MM3 Y C n2 VSS nmos_rvt w=81.0n l=20n nfin=3
MM2 Y A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM1 Y B VDD VDD pmos_rvt w=54.0n l=20n nfin=2
MM0 Y C VDD VDD pmos_rvt w=54.0n l=20n nfin=2
.ENDS
.SUBCKT SHORT_T A VDD VSS Y
MM0 VDD A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
.ENDS
.SUBCKT CUT_T A VDD VSS Y
MM0 Y A
.ENDS
