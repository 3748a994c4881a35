The dco deck finds no operating point at slow_cold with fine lines high
=======================================================================

The divider bench drives the product fine2 from sources with fine1's own edges, which are
read on the dco bench's deck at each corner (:doc:`../blocks_corners`). At the crossing
slow_cold (ss, 1.14 V, -40 C, res and cap wcs) that deck, started in band 5 at code 36,
stopped in the transient's operating point ("Transient op failed, timestep too small",
trouble with node en) on KLU and on the sparse solver, on commit f58f563 and on the deck
of commit 65e4b4e alike.

The dco bench itself (``SIGNOFF_CORNER=slow_cold python -m cauvet.dco_bench`` on commit
951ddd2, schematic, no mismatch) ran its band-ends deck and its sweep of band 2, both
started at code 0, and then stopped in the same way on its margins deck, which starts at
the lock code of N = 5 with the retiming driving the DCO. On commit 5ce09ab, before the code
retiming, the whole bench ran at every crossing (:doc:`../blocks_corners`). Every failing
start has some fine lines high at -40 C with the retiming in the deck, which points at the
retiming's latches, whose first guess (:doc:`retime-operating-point`) does not carry the
operating point there. The cause was not found.

The fine1 edges at slow_cold were read instead from the same deck started at code 0 and
moved to code 36 after 15 ns, measured over 3 ns after a second write of code 36
(commit 951ddd2, schematic): p1a's 20-80 % transitions take 151.1 and 152.9 ps (a 253 ps
ramp) and p1b follows by 35.5 and 26.3 ps (30.9 ps). The same start at typ gives the
figures of the start at code 36 to within 0.1 ps (203 ps and 21.0 ps).

Fix: not made yet. The dco bench's figures at slow_cold without its margins deck, and the
margins there, stand in the pending list as ``crossing-dco-slow-cold``.
