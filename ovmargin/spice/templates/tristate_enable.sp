* ${title}
${models}
.include ${netlist}
.temp ${temp}
.option reltol=1e-4
.param vdd=${vdd} tr=1n t1=1n cl=1f

vdd vdd 0 {vdd}
ven en 0 pwl(0 ${off} {t1} ${off} {t1+tr} ${on})
${sides}
${instance}
cl out 0 {cl}
bhold out 0 i=${hold}*min(1, abs(v(en)-${on})/(0.01*{vdd}))
.ic v(out)=${start}

.control
set num_threads=1
${points}
.endc
.end
