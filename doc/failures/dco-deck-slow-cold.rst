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

Fix: since commit 69410ed a dco deck that finds no operating point on KLU runs again with
``rshunt=1e12``, then on the sparse solver, then both. With that retry the dco bench of
commit bf96add ran whole at slow_cold (``SIGNOFF_CORNER=slow_cold python -m
cauvet.dco_bench``, schematic, no mismatch, 557 CPU s): its sweep through the retiming,
which starts at code 0, found its operating point on KLU with rshunt, and every dco row
was met (f_min_mhz 182.65, f_max_mhz 762.64, band_overlap_min_codes 16,
fine_span_min_steps 1.395, no reversal, fine_step_mean_max_ps 6.095,
fine_step_ratio_max 1.393, duty 47.80 to 48.95 %), with code line margins of 90.8 ps for
fine1 and 168.1 ps for fine2 in band 2. Its sweep ran at 10 ps, since the 6.5 ps step at
the crossings came with the next commit. On commit ea6f262 ``--margins`` (schematic, no
mismatch, 13 ps band ends, 6.5 ps sweep step, 595 CPU s) ran in the lock bands of N = 4, 5 and 6 (bands 4, 2 and 1),
each deck on a retry, with fine1 margins of 90.7, 91.8 and 103.7 ps and fine2 margins of
174.4, 174.9 and 174.6 ps. Why KLU alone finds no operating point there was not found. The
divider bench's edge deck drives ``Control`` directly without the retry and keeps its
start at code 0.
