Short transistor run started before the bias settled
====================================================

The first version of the loop bench's ten-cycle transistor run (``make loop`` at typ,
schematic, two-half TDC, kp 33, ki 4) placed its first comparison at 22.9 ns, 3 TDC
steps (56 ps) late, and judged the sign by the codes read before and after it. The
count was right (five ``clk_out`` edges between feedback edges in all nine intervals) but
the sign check failed. The errors ran 57.5, 59.8, 46.7, 15.0, -0.7, -21.9, -38.2, -51.7,
-66.6 and -78.4 ps.

Two things hid the correction. The bias was still settling: the DCO's period at the
whole code was 2,018.7 ps between 20 and 30 ns against 1,997.7 ps after 30 ns in the run
with the reference held low. And the proportional path moves the code by about 0.11 of a
code a TDC step at these gains, so 3 steps moved the filter's output from the preset
23.32 to 23.0. The code read 23 before the comparison (the modulator is idle while clr is
high) and 23 after it, so the move against the codes before was zero. The ring's period
in the closed run also sat 1 to 2 ps under the 1,998.25 ps measured with the reference
low, so the phase drifted by 5 to 10 ps a cycle, which the slow integrator does not
take out within ten cycles.

The run now starts after the bias has settled (first comparison after 42 ns), 5 TDC
steps late, still inside the lock window at every corner, and the codes after the first
comparison are held against the preset, which the modulator holds on average with no
error. The settling run of the same bench locked (drift 2.4 ps, phase error -24.6 ps).

That version, in the ``.ci/run`` of commit 8632a01, still failed the sign check at fast.
There the first comparison saw the feedback edge 11.3 ps late where 66.5 ps was set, and
the errors then ran to -34.3 ps, although the code fell after the late edges and rose
after the early ones. Before any reference edge, with the two decks still identical, the
ring's period in the ten-cycle run was 1 to 3 ps shorter than in the run with the
reference held low (2,001.4 against 2,004.2 ps between 20 and 25 ns): the ring's period
at a 20 ps maximum step moves by that much with the run's other time points, about one
fine code at fast. The phase of a short run therefore drifts by some ps a cycle whatever
the loop does, so an error that shrinks cannot be asked of it. The sign is now judged
by the slope of the code held after each comparison against that comparison's error,
which the drift does not turn: -0.090 codes a TDC step at typ and -0.153 at fast in that
run's data, against about -0.11 from the gains.
