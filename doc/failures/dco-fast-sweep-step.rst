The fine sweep's 10 ps step did not hold the step ratio at fast
================================================================

The dco bench's fine sweep ran at a 10 ps maximum step at every corner. On commit bf96add
(schematic, no mismatch, band 9 at fast) halving that step to 5 ps moved
``fine_step_ratio_max`` from 1.410 to 1.482, by 0.072 against a tenth of its margin to the
limit of 2 (0.059), while at typ and slow it moved by 0.005 and 0.001. The fast ring has
the sharpest edges and the smallest fine step (3.3 ps), so the error of a crossing time at
10 ps is a larger share of one step: the ratio's change is about 0.24 ps on the largest
step, which lay at code 39 to 40, where fine1 moves, in the 5 ps run. The 10 ps run's
table was not kept.

Fix: the sweep's step is scaled with the corner's gate delay, 10 ps at typ and slow and
6.5 ps at fast and at the crossings (``sweep_step`` in ``cauvet/dco_bench.py``, commit
ea6f262). At fast, halving 6.5 ps to 3.25 ps moves the ratio from 1.494 to 1.483, by
0.012 against 0.051 (:doc:`../step_study`). The 6.5 ps sweep took 348 CPU s against 307 to
315 s at 10 ps with mismatch in the sign-off run of bf96add.
