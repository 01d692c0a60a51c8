* A circuit with no DC solution: R1 and B1 draw V/(1 Ohm) + 1 A + V^2 out of
* node n, which is never zero. Newton's iteration, gmin stepping, source
* stepping and the bounded transient search must each end by its own count.
V1  in 0  0
R1  n  0  1
B1  n  0  I=1+V(n)*V(n)
C1  n  0  1f
R2  in 0  1k

.control
set num_threads=1
optran 1 1 1 1p 10p 0
set wr_vecnames
set wr_singlescale
dc V1 0 1 0.25
wrdata nosolution.txt v(n)
quit
.endc
.end
