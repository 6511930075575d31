* ${title}
${models}
.include ${netlist}
.temp ${temp}
vdd vdd 0 ${vdd}
vin n0 0 0
${stages}
.control
set num_threads=1
dc vin 0 ${vdd} ${step}
meas dc vx find v(n0) when v(n1)=${far_rail} fall=1
meas dc vflip find v(n0) when v(n6)=${near_rail} rise=1
let vtest = vx - 0.01
meas dc first find v(n1) at=$$&vtest
meas dc last find v(n6) at=$$&vtest
echo "POINT chain $$&vx $$&vflip $$&first $$&last"
.endc
.end
