* ${cell}: transistor-level transients, ${pin} driven, ${out} loaded
.include ${models}
.include ${netlist}
.temp ${temp}
.options ${options}

Vsupply vdd 0 ${vdd}
${driver}
Cload   n_${out} 0 1f
Xdut ${ports} ${cell}

.control
pre_osdi ${osdi}
set num_threads=1
optran 1 1 1 1p 10p 0
set wr_vecnames
set wr_singlescale
${body}
quit
.endc
.end
