* ${cell}: playback of the current-source model ${name}, ${pin} driven, ${out} loaded
.options ${options}

${subckt}
Vsupply vdd 0 ${vdd}
Vin     n_${pin} 0 pwl(0 0 1 0)
Cload   n_${out} 0 1f
* from 0 V the operating-point search stepped the output out of the tables
.nodeset v(n_${out})=${middle}
Xcsm ${ports} ${name}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
${body}
quit
.endc
.end
