The dco bench's full scope runs over its CPU budget
===================================================

With all 64 codes of bands 0, 1, 15 and the 500 MHz lock band, and the codes changed from
dith_clk as the loop changes them, one run of the dco bench on the schematic took 2,207 CPU s at typ and
2,263 s at slow without mismatch (commit ab00d3e), and 1,494 s at fast with mismatch
sample 1 (see :doc:`../dco_bench`), against the plan's 16 minutes a run.

The cost follows the simulated time. The logic changes the code on every rising edge of
dith_clk, which runs at half the DCO frequency, so every code holds two DCO periods, of
which one is measured. At the 10 ps maximum step the ring's decks are limited by the step,
not by their events, and each time point costs 16 to 20 ms of CPU (2,726 circuit
equations, 3.6 Newton iterations a point, nine tenths of it in loading the PSP devices). The
sweep of band 15 alone is 128 periods of 4.4 ns at typ and about 6 ns at slow. The plan's
budget was scaled from the first cut's 96 codes near 500 MHz (4.8 s a code) and leaves out
that band 15 costs three times as much a code.

Fifteen such runs (three corners, five mismatch samples) are about 8 CPU hours, which the
sign-off cannot run within an hour on 8 cores beside the loop bench's three corners. The
full-scope bench of commits ab00d3e to 2f8dd03 is therefore kept in the history and not
in the product, and the sign-off's dco bench still sweeps one band. Cutting the scope to
fit was not done. A cheaper deck was tried next and still ran over the budget
(:doc:`dco-scope-attempt-2`).
