* ${cell}: playback of the current-source model ${name}, ${pin} driven, ${out} loaded
.options ${options}

${subckt}
Vsupply vdd 0 ${vdd}
${driver}
Cload   n_${out} 0 1f
Xcsm ${ports} ${name}

.control
set num_threads=1
optran 1 1 1 1p 10p 0
set wr_vecnames
set wr_singlescale
${body}
quit
.endc
.end
