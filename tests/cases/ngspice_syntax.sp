* resistor divider with a value that is not a number
V1  in  0   1
R1  in  out 1k
R2  out 0   abc

.control
set wr_vecnames
set wr_singlescale
dc V1 0 1 0.25
wrdata divider.txt v(out) i(V1)
quit
.endc
.end
