* ${device}: drain current over Vgs and Vds, nfin=${fins}, L=${length}
.include ${models}
.temp ${temp}
.options ${options}

Vgate  g 0 0
Vdrain d 0 0
Ndut   d g 0 0 ${device} L=${length} nfin=${fins}

.control
pre_osdi ${osdi}
set num_threads=1
optran 1 1 1 1p 10p 0
set wr_vecnames
set wr_singlescale
dc Vgate 0 ${stop} ${step} Vdrain 0 ${stop} ${step}
wrdata iv.txt v(d) i(Vdrain)
quit
.endc
.end
