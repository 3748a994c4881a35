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
21 ns of 153 ns. That run used the Sparse solver, before the deck moved to KLU in commit
b969c1e. On the same deck at slow_cold, Sparse had not finished the first 8 ns after
630 CPU s, while KLU ran them in 40 s and 20 ns in 101 s. KLU takes 2,079 time points for
those 20 ns against 2,142 at typ, so the step does not collapse and the slowness belongs
to the solver, not the circuit. Run again on KLU (``python -m cauvet.crossings --corner
slow_cold --block tdc``, commit ad44777, schematic) the sweep took 332 CPU s. It gives tau
27.9 ps and a zero bin from -35 to +35 ps, and its count moves in pairs (0, 2, 4), because
the two halves of the chain cross their thresholds together at this crossing. This joins
the zero bin's tracking fault (:doc:`tdc-zero-bin-tracking`), which is not fixed.

Earlier figures
---------------

The slow_cold sweep of commit ad44777 is the tdc cut of ``make crossings``. It gave one
reading of zero with the sign low at +30 ps.
