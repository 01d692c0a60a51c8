* diode behind 1 Meg, dc sweep of the source; sub-uA currents follow abstol
V1  in  0   1
R1  in  out 1meg
D1  out 0   dmod
.model dmod d(is=1e-14 n=1)

.control
set wr_vecnames
set wr_singlescale
dc V1 0 1 0.25
wrdata diode.txt v(out) i(V1)
quit
.endc
.end
