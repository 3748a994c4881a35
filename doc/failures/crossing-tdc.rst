TDC at the range crossings
==========================

At the crossings fast_hot (ff, 1.14 V, 125 C) and fast_wcs (ff, 1.26 V, -40 C, resistors
and capacitors at wcs) the TDC reads a count of one on both sides of zero and has no zero
bin, as at the fast sign-off corner. The stop path's first inverter, which delays the
sampler clocks to centre the bin, does not track the chain's stages over process. The
fix belongs to the TDC's stop path and is not made yet. At slow_bcs (ss, 1.14 V, 125 C,
resistors and capacitors at bcs) tau is 26.9 ps, over the plan's 25 ps, and the bin is
50 ps wide.

At slow_cold (ss, 1.14 V, -40 C) the PFD and TDC sweep advanced about 0.7 ns of simulated
time a CPU minute, against about 30 ns at typ, and was stopped after 31 CPU minutes at
21 ns of 153 ns. The cause is not known yet.
