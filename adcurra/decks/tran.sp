* ${cell}: transistor-level transients, ${pin} driven, ${out} loaded
.include ${models}
.include ${netlist}
.temp ${temp}
.options ${options}

Vsupply vdd 0 ${vdd}
Vin     n_${pin} 0 pwl(0 0 1 0)
Cload   n_${out} 0 1f
Xdut ${ports} ${cell}

.control
pre_osdi ${osdi}
set num_threads=1
set wr_vecnames
set wr_singlescale
${body}
quit
.endc
.end
