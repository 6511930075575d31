* Behavioural cells for the glitch bisection at 0.4 V: an AND whose output switches at a known input, and ideal inverters for the chain
.subckt glitch_inverter A Y VDD VSS
bout Y VSS v = 0.2 - 0.2*tanh(1e4*(v(A)-0.2))
.ends

.subckt glitch_and A B Y VDD VSS
bout Y VSS v = 0.2 + 0.2*tanh(1e4*(min(v(A), v(B))-0.13))
.ends

* follows A alone and switches at 0.52 V, 1.3 VDD, for a bump rising from ground
.subckt glitch_and_over A B Y VDD VSS
bout Y VSS v = 0.2 + 0.2*tanh(1e4*(v(A)-0.52))
.ends

* follows A alone and switches at -0.12 V, 1.3 VDD below the supply, for a bump falling from VDD
.subckt glitch_and_under A B Y VDD VSS
bout Y VSS v = 0.2 + 0.2*tanh(1e4*(v(A)+0.12))
.ends

* high with both inputs low, so a bump of zero height already reaches the far rail
.subckt glitch_and_stuck A B Y VDD VSS
bout Y VSS v = 0.2 + 0.2*tanh(1e4*(min(v(A), v(B))+0.05))
.ends

* never switches within twice the supply
.subckt glitch_and_immune A B Y VDD VSS
bout Y VSS v = 0.2 + 0.2*tanh(1e4*(min(v(A), v(B))-0.9))
.ends
