* ${cell}: small-signal capacitances over the hold grid, ${pin} to ${out}
.include ${models}
.include ${netlist}
.temp ${temp}
.options ${options}

Vsupply vdd 0 ${vdd}
Vin1    i1 0 0 ac 1
Vout1   o1 0 0
Vin2    i2 0 0
Vout2   o2 0 0 ac 1
Xin  ${ports1} ${cell}
Xout ${ports2} ${cell}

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
