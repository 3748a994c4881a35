Divider states outside the count sequence
=========================================

The first next-state equations of the twisted-ring counter left states 010 and 101 (s2 s1 s0) outside
the count sequence. With a ratio of 6 each led to the other, so a counter pushed into either state would
have toggled fb at half the clock rate until the next reset. Stepping the equations through all eight
start states showed this before the circuit was drawn. Bit 2 now also stays set while s2 and s0 are both
high, which sends 101 into the sequence for every ratio. Every start state now enters the sequence within
two clock edges.
