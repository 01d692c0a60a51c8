* ${device}: gate charge, gate ramped at two rates, drain and source at 0
.include ${models}
.temp ${temp}
.options ${options}

Vslow  gs 0 pwl(${slow})
Vfast  gf 0 pwl(${fast})
Nslow  0 gs 0 0 ${device} L=${length} nfin=${fins}
Nfast  0 gf 0 0 ${device} L=${length} nfin=${fins}

.control
pre_osdi ${osdi}
set num_threads=1
optran 1 1 1 1p 10p 0
set wr_vecnames
set wr_singlescale
tran ${tstep} ${tstop} 0 ${tstep}
linearize
wrdata cv.txt i(Vslow) i(Vfast)
quit
.endc
.end
