Ring noise: a kick run read the bias settling as sensitivity
============================================================

A first kick run at typ (band 5, code 32, schematic) held the ring for only 3 ns after en rose,
took the undisturbed period from the six periods before the first kick, and kicked ``xdco.ring``
and ``p1a`` eight times each. Every kick came out with gamma near -0.25 whatever its phase, on both
nodes. The cause was the bias, which was still settling: vbn and vbp move to the running ring's
level with a time constant of about 3.7 ns at typ, the period grew by a fraction of a picosecond
after the undisturbed window, and every interval of two periods between kicks was read about
0.8 ps late. A constant error of this kind cannot be told apart from a real gamma_dc.

The kick run now holds the ring for the dco bench's start hold (20 ns at typ, 30 ns at slow) and
leaves six undisturbed periods after the last kick as well as before the first. The expected
edges follow a period that moves linearly from the first window's period to the second's, which
``kick_response`` tests on a synthetic train with a known drift.

With the full hold and the linear period, the first whole runs (schematic, working tree on top of
5d70e9e, 8 nodes, 20 kicks each, all of one sign) still gave gamma_dc of +0.012 to +0.027 on every
node at typ, also at the phases where the kicked node rests. The period had moved from 2000.060 ps
before the kicks to 2000.026 ps after them, and not linearly, so every interval of 2.05 periods
was read about 0.06 ps early. At slow, where the period's step-to-step scatter (about 0.03 ps)
was larger than its drift, gamma_dc came out between -0.05 and +0.004. The first runs gave
L(1 MHz) = -101.6 dBc/Hz and c = 4.37e7 Hz^2 at typ, and -99.1 dBc/Hz and 8.81e7 Hz^2 at slow.

The kicks now alternate in sign and gamma is taken with the kick's sign, so a drift common to
neighbouring kicks cancels from gamma_dc and leaves only an alternating error on the single
values. The same runs then gave gamma_dc between -0.018 and +0.012 at typ, and L(1 MHz) moved by
-1.5 dB at typ and by -0.1 dB at slow (:doc:`../ring_noise`).
