* ${cell}: small-signal charge of ${pin}, ${out} and the inner node, each driven in turn
.include ${models}
.include ${netlist}
.temp ${temp}
.options ${options}

Vsupply vdd 0 ${vdd}
Va_a    a_a 0 0 ac 1
Vy_a    y_a 0 0
Vn_a    n_a 0 0
Va_y    a_y 0 0
Vy_y    y_y 0 0 ac 1
Vn_y    n_y 0 0
Va_n    a_n 0 0
Vy_n    y_n 0 0
Vn_n    n_n 0 0 ac 1
Xa ${ports_a} ${cell}
Xy ${ports_y} ${cell}
Xn ${ports_n} ${cell}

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
