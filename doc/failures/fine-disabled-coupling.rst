Disabled buffers coupled their input into the shared output
===========================================================

With the input devices next to the output, a disabled buffer still couples
its input edge into the shared node through the input device's gate to
drain capacitance. In fine1 the later ramp pulled back on the output at low
weights and interpolator A covered only 70 % of the ramp spacing. In fine2
the same effect made weight 8 about 4 ps faster than the next m at weight 0,
which gave a 5 ps step at every change of m. The enable devices now sit
next to the output in both buffers, so a disabled buffer only couples
through an off device.
