* ${title}
${models}
.include ${netlist}
.temp ${temp}
.option reltol=1e-4
.param vdd=${vdd} tr=1n tf=1n t1=1n win=10n cl=1f

vdd vdd 0 {vdd}
vin ${input} 0 pwl(0 ${low} {t1} ${low} {t1+tr} ${high} {t1+win} ${high} {t1+win+tf} ${low})
${sides}
${instance}
cl out 0 {cl}

.control
set num_threads=1
${points}
.endc
.end
