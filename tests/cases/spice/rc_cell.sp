* A first-order RC "cell" with a hand-calculable response
.subckt rc_cell A Y
r1 A Y 10k
.ends
