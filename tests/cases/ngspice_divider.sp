* resistor divider, dc sweep of the source
V1  in  0   1
R1  in  out 1k
R2  out 0   3k

.control
set wr_vecnames
set wr_singlescale
dc V1 0 1 0.25
wrdata divider.txt v(out) i(V1)
quit
.endc
.end
