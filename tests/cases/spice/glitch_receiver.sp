* Behavioural cells for the glitch bisection at 0.4 V: an AND whose output switches at a known input, and ideal inverters for the chain
.subckt glitch_inverter A Y VDD VSS
bout Y VSS v = 0.2 - 0.2*tanh(1e4*(v(A)-0.2))
.ends

.subckt glitch_and A B Y VDD VSS
bout Y VSS v = 0.2 + 0.2*tanh(1e4*(min(v(A), v(B))-0.13))
.ends

* switches at 0.13 V plus 1 mV per microsecond of bump width
.subckt glitch_and_drift A B Y VDD VSS
bout Y VSS v = 0.2 + 0.2*tanh(1e4*(min(v(A), v(B))-({0.13+w*1e3})))
.ends

* high with both inputs low, so a bump of zero height already reaches the far rail
.subckt glitch_and_stuck A B Y VDD VSS
bout Y VSS v = 0.2 + 0.2*tanh(1e4*(min(v(A), v(B))+0.05))
.ends

* never switches within the supply
.subckt glitch_and_immune A B Y VDD VSS
bout Y VSS v = 0.2 + 0.2*tanh(1e4*(min(v(A), v(B))-0.5))
.ends
