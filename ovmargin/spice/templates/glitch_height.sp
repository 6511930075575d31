* ${title}
${models}
.include ${netlist}
.temp ${temp}
.param vdd=${vdd} h=0 w=${width} cl=0

vdd vdd 0 {vdd}

* SIDE INPUTS
${sides}

* BUMP, A SYMMETRIC TRIANGLE FROM THE QUIET LEVEL, WIDTH AT HALF HEIGHT
${bump}

* CELL, LOAD BEYOND THE FIRST INVERTER, REFERENCE CHAIN
* the load index is the net's total capacitance: the first inverter's input, ${inverter_capacitance} F
* from ${capacitance_from}, and cload for the rest
${cell}
cload ${output} 0 {cl}
${chain}

.control
set num_threads=1
let stopped = 0
${tasks}
.endc
.end
