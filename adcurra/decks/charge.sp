* ${cell}: quasi-static charge, ${ramped} ramped at two rates, ${held} held
.include ${models}
.include ${netlist}
.temp ${temp}
.options ${options}

Vsupply vdd 0 ${vdd}
Vramp1  r1 0 pwl(${slow})
Vramp2  r2 0 pwl(${fast})
Vhold1  h1 0 0
Vhold2  h2 0 0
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
