* ${device}: one operating point, the second simulation of a sweep point
.include ${models}
.temp ${temp}

Vgate  g 0 ${vgs}
Vdrain d 0 ${vds}
Ndut   d g 0 0 ${device} L=${length} nfin=${fins}

.control
pre_osdi ${osdi}
set num_threads=1
set wr_vecnames
set wr_singlescale
op
wrdata op.txt i(vdrain)
quit
.endc
.end
