Fast interpolator inputs made fine1 follow the first input
===========================================================

ca and cb reached the fine1 buffers with the coarse cells' own edges (about
100 ps) while they were 140 to 190 ps apart. The buffers on the later input
then still drove the shared output the other way at full current, so the
output mostly waited for whichever group switched first and interpolator A
gave an S-curve of 36.6 ps down to 6.2 ps. Each input group now has its own
starved ramp driver (ca_ramp, cb_ramp) whose edge is about twice the ca to
cb spacing, so both groups are in transition together and their currents
add. A plain inverter after each interpolator restores a fast edge for
fine2, which keeps fine1 inverting.
