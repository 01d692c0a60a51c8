* ${cell}: DC currents of the output and the inner node, ${pin}, ${out} and the inner node held
.include ${models}
.include ${netlist}
.temp ${temp}
.options ${options}

Vsupply vdd 0 ${vdd}
Vin     n_${pin} 0 0
Vout    n_${out} 0 0
Vinner  n_inner 0 0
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
