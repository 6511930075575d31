* ${title}
${models}
.include ${netlist}
.temp ${temp}
.option reltol=1e-4
.param vdd=${vdd} rref=1e30 ${levels}

vdd vdd 0 {vdd}
ven en 0 ${off}
vout out 0 0
rref out 0 {rref}
${sides}
${instance}

.control
set num_threads=1
${points}
.endc
.end
