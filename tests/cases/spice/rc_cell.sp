* A first-order RC "cell" with a hand-calculable response
.subckt rc_cell A Y
r1 A Y 10k
.ends

.subckt rc_pair A Y Z
r1 A Y 10k
r2 A Z 20k
.ends
