* ${cell}: DC output levels over every input vector
.include ${models}
.include ${netlist}
.temp ${temp}
.options ${options}

Vsupply vdd 0 ${vdd}
Vstep   step 0 0
Rstep   step 0 1k
${sources}
Xdut ${ports} ${cell}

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
