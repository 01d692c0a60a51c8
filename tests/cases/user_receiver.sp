* ${receiver} behind a kit ${driver} through ${length} um of signal wire, ngspice's default options
.include ${models}
.include ${driver_file}
.include ${receiver_file}

Vdd       vdd 0 ${vdd}
Vin       in 0 pwl(0 ${start} 10p ${start} 40p ${end})
Xdriver   0 vdd in w0 ${driver}
${wire}
Xreceiver ${ports}
Cload     y 0 ${load}

.control
pre_osdi ${osdi}
tran 0.1p 300p
meas tran delay trig v(in) val=${half} cross=1 targ v(y) val=${half} cross=1
rusage tranpoints
quit
.endc
.end
