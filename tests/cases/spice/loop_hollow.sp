* A gate whose only device is a subcircuit that nothing defines, so ngspice fails on it
.subckt loop_hollow A Y VDD VSS
xinner A Y loop_nowhere
.ends
