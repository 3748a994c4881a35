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

The sign-off's dco bench first (commit f58f563) kept the first code until 30 ns after en
rose in each of its decks, which all start from rest, and then measured the last whole
period before the code changed. In the band-ends deck every later band follows a band
change, where en is low for under a nanosecond and bias_en stays high, and its first code
was kept for 10 ns.
A deck of the bench's own start and band change, band 0 at code 0 held 60 ns from rest and
then band 1 at code 0 after a band change held 30 ns, with every period of dco_out read
(schematic, no mismatch, the dco bench's deck on commit f58f563), gave these periods:

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0, first whole period
     - Band 0 at 30 ns
     - Band 0 settled
     - Band 1 after the change, first period
     - Band 1 at 10 ns
     - Band 1 settled
   * - typ
     - 952.58 ps
     - 958.80 ps
     - 958.78 ps (sd 0.02)
     - 1,156.24 ps
     - 1,156.16 ps
     - 1,156.22 ps (sd 0.05)
   * - slow
     - 1,352.81 ps
     - 1,361.40 ps
     - 1,361.49 ps (sd 0.02)
     - 1,632.51 ps
     - 1,632.20 ps
     - 1,632.15 ps (sd 0.03)

The settled values are the mean of the periods from 40 to 60 ns after the start (band 0)
and from 15 to 30 ns after the change (band 1). The first whole period is where the bench
measured code 0 before this fix. At the end of the hold the residue is 0.09 ps or less
from rest and 0.05 ps or less after a band change, and at typ it lies within the periods'
own spread. A tenth of the smallest fine step of the swept band, which is the margin of
fine_monotonic, is 0.24 ps at typ (2.44 ps, band 5, code 7 to 8) and 0.33 ps at slow
(3.35 ps, band 2, code 7 to 8) in the bench's own runs below, above every residue.

The bench itself (``SIGNOFF_CORNER=typ nice -n 5 build/venv/bin/python -m cauvet.dco_bench``
on commit f58f563, schematic, no mismatch) reads band 0 at code 0 as 958.82 ps (t0_ps),
against 958.78 ps settled. In its sweep of band 5, code 0 reads 1,919.31 ps and the step to
code 1 2.61 ps, against 1,919.39 ps (sd 0.01 ps) and 2.52 ps with band 5 held 60 ns from
rest in the same deck, and 1,917.43 ps in the first whole period after the start, where
the bench measured it before. The differences of 0.04 to 0.09 ps lie below a tenth of the
smallest step. At slow the bench reads t0_ps 1,361.40 ps.

Those holds added 180 ns to the band-ends deck and 30 ns to each of the sweep and margin
decks, and the bench took 1,351 CPU s at typ and 1,248 s at slow without mismatch, against
794 to 887 s a run with mismatch in the sign-off run of ec2eb71 (:doc:`cpu_time`), which
the fifteen runs of a sign-off run cannot afford.

The bench now (commit 951ddd2) holds the first code five time constants after a start from
rest, 20 ns scaled by the corner's delay (20 ns at typ, 30 ns at slow, 13 ns at fast), and
none after a band change. With the 30 ns start kept and the 10 ns restart hold taken out
(the bench of commit 4133de4 so changed, at typ, no mismatch) every band's code 0 and
code 63 moved by 0.31 ps or less, f_min_mhz by 0.003 MHz, fine_span_min_steps by 0.0011,
fine_step_mean_max_ps by 0.0016 ps and band_overlap_min_codes not at all, each far under a
tenth of its row's margin, and the run took 748 CPU s. At slow the first period after a
band change lies 0.36 ps from the settled one (table above), which moves those rows by as
little.
