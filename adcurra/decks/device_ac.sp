* ${device}: small-signal gate capacitance over Vgs, drain and source at 0
.include ${models}
.temp ${temp}
.options ${options}

Vgate  g 0 0 ac 1
Ndut   0 g 0 0 ${device} L=${length} nfin=${fins}

.control
pre_osdi ${osdi}
set num_threads=1
optran 1 1 1 1p 10p 0
set wr_vecnames
set wr_singlescale
set appendwrite
${body}
quit
.endc
.end
