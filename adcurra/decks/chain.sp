* ${cell}: chain of ${stages} stages of ${what}, ramp at n0, load at n${stages}
${head}
.options ${options}

Vsupply vdd 0 ${vdd}
Vin     n0 0 pwl(${pwl})
${chain}
Cload   n${stages} 0 ${load}

.control
${pre}
set num_threads=1
optran 1 1 1 1p 10p 0
set wr_vecnames
set wr_singlescale
tran ${tstep} ${tstop}
rusage tranpoints trantime
linearize
wrdata chain.txt ${nodes}
quit
.endc
.end
