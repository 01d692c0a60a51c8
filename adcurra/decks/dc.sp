* ${cell}: DC output current, ${pin} swept against ${out}, in both orders
.include ${models}
.include ${netlist}
.temp ${temp}
.options ${options}

Vsupply vdd 0 ${vdd}
Vin     n_${pin} 0 0
Vout    n_${out} 0 0
Xdut ${ports} ${cell}

.control
pre_osdi ${osdi}
set num_threads=1
optran 1 1 1 1p 10p 0
set wr_vecnames
set wr_singlescale
dc Vin ${lo} ${hi} ${step} Vout ${lo} ${hi} ${step}
wrdata dc.txt v(n_${out}) i(Vout) i(Vin)
destroy all
dc Vout ${lo} ${hi} ${step} Vin ${lo} ${hi} ${step}
wrdata dc2.txt v(n_${pin}) i(Vout) i(Vin)
quit
.endc
.end
