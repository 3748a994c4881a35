Retimed code lines still meet the interpolators at slow (attempt 1)
===================================================================

The first retiming of commit 64d4f95 clocked fine1's 16 flops from p1b and fine2's 8
from dco_out, each through a ``sg13g2_buf_1`` tap in the dco and a clock driver in the
macro (``sg13g2_buf_4`` for fine1, ``sg13g2_buf_2`` for fine2). At slow the lines then
landed inside the stage's next edge in the lock bands of N = 5 and 6
(``SIGNOFF_CORNER=slow python -m cauvet.dco_bench --margins``, schematic, no mismatch,
870 CPU s):

.. list-table::
   :header-rows: 1

   * - N (band)
     - fine1 margin
     - fine2 margin
   * - 4 (2)
     - 63.5 ps
     - 313.6 ps
   * - 5 (1)
     - -78.8 ps
     - 62.1 ps
   * - 6 (0)
     - -125.4 ps
     - -118.4 ps

The launch path was longer than its estimate. A deck of the retiming block alone at slow,
driven by a 60 ps edge in place of p1b, took 96 ps through the tap, 176 ps through the
clock driver into 16 clocks, 287 ps from clock to output of the kit flop and 76 ps through
the stage's own complement inverter: 635 ps from p1b to the last line, against about
450 ps from p1b to the next ramp edge in band 0. fine2's path from dco_out was about as
long against a window of about 565 ps.

Attempt 2 drives the flops' clocks from one ``sg13g2_buf_4`` tap a stage, which the same
deck puts at 524 ps from p1b to the last line at slow. That is still longer than fine1's
quiet time in band 0 at slow, where the kit flop's clock to output alone takes more than
half of it.
