* Ideal tanh gates for the loop: VSW 0.2 V about a switching point vm, an RC of 1 ns at the output
.subckt loop_tanh A Y VDD VSS vm=0.2 gain=3.3 sense=-1
bcore core VSS v = 0.2 + {sense}*0.2*tanh({gain}*(v(A)-{vm})/0.2)
rout core Y 1k
cout Y VSS 1p
.ends

.subckt loop_tanh_fall A Y VDD VSS
xgate A Y VDD VSS loop_tanh sense=-1
.ends

.subckt loop_tanh_rise A Y VDD VSS
xgate A Y VDD VSS loop_tanh sense=1
.ends

.subckt loop_tanh_rise_early A Y VDD VSS
xgate A Y VDD VSS loop_tanh sense=1 vm=0.17
.ends

.subckt loop_tanh_rise_low A Y VDD VSS
xgate A Y VDD VSS loop_tanh sense=1 vm=0.1 gain=8
.ends

* Two of these settle together near 0.18 V, below the middle, so neither state holds
.subckt loop_tanh_weak A Y VDD VSS
xgate A Y VDD VSS loop_tanh sense=-1 gain=0.8 vm=0.15
.ends

.subckt loop_tanh_nand A B Y VDD VSS
bcore core VSS v = 0.2 - 0.2*tanh(3.3*(min(v(A), v(B))-0.2)/0.2)
rout core Y 1k
cout Y VSS 1p
.ends
