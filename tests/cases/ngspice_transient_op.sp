* Resistor divider whose operating point comes from the transient search
* alone: Newton's iteration and both steppings are switched off by optran.
V1  in  0   1
R1  in  out 1k
R2  out 0   3k

.control
optran 0 0 0 1p 10p 0
set wr_vecnames
op
wrdata op.txt v(out)
quit
.endc
.end
