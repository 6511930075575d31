* ${title}
${models}
.include ${netlist}
.temp ${temp}
vdd vdd 0 ${vdd}
vin a 0 0
${instance}
.control
set num_threads=1
${points}
.endc
.end
