The dco deck finds no operating point at slow_cold
==================================================

The divider bench drives the product fine2 from sources with fine1's own edges, which are
read on the dco bench's deck at each corner (:doc:`../blocks_corners`). At the crossing
slow_cold (ss, 1.14 V, -40 C, res and cap wcs) that deck, band 5 held at code 36, stopped
in the transient's operating point ("Transient op failed, timestep too small", trouble
with node en) on KLU and on the sparse solver. The deck of commit 65e4b4e, before the
macro's loads and the start hold, stopped in the same way, so neither change is the
cause. The dco bench has never run at a crossing, and the cause was not found.

``cauvet/divider_bench.py`` therefore has no fine1 edges for slow_cold, and the divider
bench fails there with "fine1's edges are not measured at slow_cold", as does the divider
in ``make crossings`` at slow_cold. The divider's slow_cold figures in
:doc:`../blocks_corners` come from the earlier deck with the copy of fine2's old inverter.

Fix: not made yet. A first guess for the stopped ring's nodes at -40 C, as
:doc:`retime-operating-point` gives the retiming's latches, is the next step, and then the
edges at slow_cold.
