The first periods after the ring starts are short
==================================================

When en rises, vbn and vbp move from the stopped ring's level to the running ring's, with a
time constant of about 3.7 ns at typ and 6 ns at slow. Until they settle, the period is
short. Band 0 held at code 0 from rest gave these periods, one a dith_clk period, on the
schematic without mismatch (``dco_scope.sweep_band(0, codes=[0] * 12 + [1])`` on commit
d5e2040):

.. list-table::
   :header-rows: 1

   * - Corner
     - First period
     - Second to sixth
     - Twelfth
     - Code 1 after it
   * - typ
     - 943.69 ps
     - 946.10, 947.51, 948.36, 948.90, 949.23 ps
     - 949.77 ps
     - 952.32 ps
   * - slow
     - 1,342.26 ps
     - 1,345.31, 1,347.19, 1,348.45, 1,349.25, 1,349.78 ps
     - 1,350.69 ps
     - 1,354.23 ps

Band 15 settles within its first dith_clk period (3,801.24 then 3,801.53 ps at typ),
because its periods are long. A band change also moves the bias, by as much as the two
bands' frequencies differ: band 2 started right after band 15 rose by 2.0 ps at typ and
2.9 ps at slow over its first eight periods, and band 1 after band 0 by less than 0.4 ps.

The decks measured each band's code 0 in the first period after the start and changed
the codes from there, so code 0 read short and the steps of the first ten or so codes
carried the drift. In the full-scope deck of commit 2a1c890 the step from code 0 to 1 of
band 0 read 5.65 ps at typ against 2.46 ps once settled, t0_ps read 943.7 against
949.8 ps, and f_max_mhz 1,059.7 against 1,052.9 MHz. The one-band sign-off bench starts
each band in the same way.

Fix: the full-scope deck holds the first code of every band for 30 ns after the start,
five time constants at slow, and measures it from the next rise of dith_clk (commit
7c41ce8). Band 0 at typ then reads 949.81 ps at code 0 and a step of 2.46 ps to code 1.
The sign-off's dco bench is not changed here.
