* ${cell}: quasi-static charge, ${ramped} ramped at two rates, ${outer} and ${inner} held
.include ${models}
.include ${netlist}
.temp ${temp}
.options ${options}

Vsupply vdd 0 ${vdd}
Vr1     r1 0 pwl(${slow})
Vr2     r2 0 pwl(${fast})
Vp1     p1 0 0
Vp2     p2 0 0
Vq1     q1 0 0
Vq2     q2 0 0
Xslow ${ports1} ${cell}
Xfast ${ports2} ${cell}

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
