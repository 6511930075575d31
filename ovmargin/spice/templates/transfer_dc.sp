* ${title}
${models}
.include ${netlist}
.temp ${temp}

vdd vdd 0 ${vdd}

* CURVE INSTANCE, OUTPUTS UNLOADED
${curve_sources}
${curve_instance}

* CHAIN INSTANCE, REFERENCE INVERTERS BEHIND EACH OUTPUT
${chain_sources}
${chain_instance}
${chains}

* REFERENCE INVERTER
vi_in i_in 0 0
${inverter}

.control
set num_threads=1
${sweeps}
.endc
.end
