* ${title}
${models}
.include ${netlist}
.temp ${temp}
.option reltol=1e-4
.param vdd=${vdd} tr=1n t1=1n win=10n

vdd vdd 0 {vdd}
vin in 0 pwl(0 0 {t1} 0 {t1+tr} {vdd} {t1+win} {vdd} {t1+win+tr} 0)
${stages}

.control
set num_threads=1
${points}
.endc
.end
