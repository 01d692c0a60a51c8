* AOI21 schematic for the stack-side tests, in the kit's CDL form
.SUBCKT AOI21_T A1 A2 B VDD VSS Y
MM0 Y A1 n1 VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 n1 A2 VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM2 Y B VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM3 p1 A1 VDD VDD pmos_rvt w=81.0n l=20n nfin=3
MM4 p1 A2 VDD VDD pmos_rvt w=81.0n l=20n nfin=3
MM5 Y B p1 VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS
