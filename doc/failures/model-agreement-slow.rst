Model agreement at slow
=======================

Attempt 1
---------

The first loop bench runs with ``loop.model_error_pct`` (working tree on top of commit
5d70e9e, schematic, ``SIGNOFF_CORNER=<corner> python -m cauvet.loop_bench``) gave 16.54 % at
typ, 24.22 % at slow and 13.67 % at fast, against the specification's 20 %.

At slow the ten-cycle run fell from 223.5 to 53.8 ps over its ten comparisons, and the model
from the same first error, preset (18.1256) and dith_clk phase fell to -0.3 ps. The largest
gap, 52 ps at the eighth comparison, is the drift that the run's own preset error gives:
``transistor_preset_error_codes`` was +0.321 code, 10.7 ps a reference cycle at a fine step of
6.649 ps and N = 5. The model takes the DCO to lock at the preset, the code at which the two
quiet runs put the loop deck's period on target. With the lock code that the ten-cycle run
itself shows (17.8046), the same model gives 5.0 %, so the loop's dynamics agree and the gap
is the static lock code.

The quiet runs and the ten-cycle run share the deck, its step and the band. The second quiet
run read a drift of 3.7 ps a cycle at the first preset, which moved the preset by 0.075 code,
while the ten-cycle run's preset error is four times that. No fine1 line changes in either
run, so the period transient after a fine1 change (:doc:`fine-change-transient`) is not the
cause. The cause has not been found. The bench keeps the preset as the model's lock code,
because a lock code taken from the run under comparison would fit the model to it, and
``model_agreement`` stays in ``signoff/pending`` with this attempt.

Attempt 2: where the preset error comes from
--------------------------------------------

The runs of this attempt are on commit d1def8a, and every figure in this section comes from
the schematic (no mismatch, slow). The bench ran as ``signoff sim signoff/cauvet.toml loop
--corner slow`` and gave attempt 1's figures again: preset 18.1256,
``transistor_preset_error_codes`` +0.321 and ``loop.model_error_pct`` 24.22 %, in 2,439 CPU s.
Every other loop run is a copy of that run's ten-cycle deck with one change, run by hand with
ngspice at the bench's 20 ps maximum step on KLU, unless the table says otherwise. The decks
save clk_out and the retimed fine lines inside the macro, so each ring period is read between
rising edges of clk_out and paired with the retimed code at its middle. A period in which the
code changes is counted apart.

.. list-table::
   :header-rows: 1

   * - Run
     - What was simulated
     - Figures
     - CPU time
   * - Second quiet run (the bench's)
     - kp = ki = 0 at the first preset (18.2008), comparisons near zero error
     - code 18: 1,999.26 ps by the bench's dith_clk figure, 2,000.01 ps from clk_out over the
       two reference cycles from 19.4 ns
     - 290 s
   * - Ten-cycle run (the bench's)
     - the loop from 8 TDC steps late
     - code 18 before the first word lands: 1,999.94 ps over the same two cycles; from the
       fourth comparison to the tenth a mean period of 1,995.53 ps at a mean code of 17.133
       and a drift of -22.1 ps a cycle
     - 744 s
   * - Filter frozen
     - the ten-cycle deck with kp = ki = 0, so that the code dithers around the preset
     - errors from 223.5 to 254.7 ps, drift +4.24 ps a cycle; code 18: 2,000.09 ps (47
       periods)
     - 739 s
   * - Reference on, loop codes replayed
     - the ten-cycle deck with the code lines driven into their kit buffers from the
       ten-cycle run's record (the lines cross within 5 ps of it) and the logic driving clr
       only
     - the retimed code equals the ten-cycle run's in every period, every period lies within
       0.5 ps of that run's, and the feedback edges stay 20.4 to 22.1 ps behind it, the offset
       of the ring's start
     - 665 s
   * - Reference held, loop codes replayed
     - as above with the reference source at 0 V
     - the retimed code again equals the ten-cycle run's; the feedback edges fall behind the
       run above by 1.8 ps a reference cycle (15.3 ps at 127 ns); code 17: 1,995.13 ps,
       code 18: 2,000.41 ps
     - 661 s
   * - Reference held, static codes
     - codes 18, 17, 16, 19 and 18 held for ten periods each from 43.9 ns
     - 16: 1,990.52 ps, 17: 1,995.15 ps, 18: 2,000.49 ps (2,000.56 ps after 105 ns), 19:
       2,006.38 ps
     - 606 s
   * - The same at half the step
     - as above at a 10 ps maximum step
     - 16: 1,986.96 ps, 17: 1,991.56 ps, 18: 1,996.72 ps (1,996.77 ps after 105 ns), 19:
       2,002.63 ps
     - 748 s
   * - Bare DCO, band 2, codes 13 to 25
     - the dco bench's ``code_periods`` at its 10 ps step, from rest as the preset search
       runs it, and after holding code 13 for the dco bench's 30 ns start hold
     - mean step from 13 to 25 of 6.684 ps from rest and 6.280 ps after the hold; after the
       hold the steps from 16 to 19 are 4.49, 5.07 and 5.70 ps
     - 285 s for both

With the reference running, one ring period in five, at the same place in every reference
cycle, runs 1.16 to 1.92 ps shorter than with the reference held, while the other four differ
by -0.26 to +0.58 ps (0.05 ps on average). The ring therefore runs 0.35 ps a period faster
(0.07 code) with the reference on. The quiet runs carry the same short period, 1.5 to 1.7 ps
below the other four in the second quiet run and in the ten-cycle run alike. At code 18 the
second quiet run and the ten-cycle run read 2,000.01 and 1,999.94 ps over the same two
reference cycles, although the first compares edges near zero error and the second 220 ps
apart. Reference activity is common to all the runs and does not make the difference between
them.

Replayed with the reference held, the loop's codes take 0.78 ps less over the 45 periods from
43.3 ns than the static codes of the same deck predict, 0.02 ps a period. A period in which
the code changes reads within -0.23 and +0.44 ps of the mean of its two codes. The fine line
changes of the modulator and the loop and the retiming therefore do not move the mean
period. Code 18 reads 2,000.49 ps before the other codes and 2,000.56 ps after them, so the
bias has settled by 25 ns and the time since the deck's start does not enter either.

The bench's preset error is the preset less the mean code from the fourth comparison to the
tenth, corrected by the phase gained over that span divided by N, the fine step and the
number of cycles. By that formula the frozen and ten-cycle runs give these figures.

.. list-table::
   :header-rows: 1

   * - Step used
     - Frozen filter
     - Ten-cycle run
   * - 6.649 ps, the bench's mean fine step
     - +0.128 code
     - +0.321 code
   * - 5.86 ps, the deck's step from 18 to 19
     - +0.146 code
     - +0.231 code
   * - 5.37 ps, the deck's step from 17 to 18
     - +0.160 code
     - +0.161 code
   * - 5.00 ps, the deck's mean step from 16 to 18
     - +0.172 code
     - +0.100 code

The frozen run dithers between 18 and 19, and the ten-cycle run holds code 17 most of the
time, with 16 and 18 now and then. With the deck's own step at those codes (5.86 ps for the
first, 5.00 to 5.37 ps for the second) both runs stand still at 17.96 to 18.03, and the preset
lies 0.10 to 0.16 code above that. At half the step every static code runs 3.6 to 3.8 ps
shorter, but the steps from 16 to 19 (4.60, 5.18 and 5.89 ps) move by 0.19 ps or less, so the
deck's steps hold. The ten-cycle run's +0.321 code is thus made of two parts of about equal
size. Of it, 0.16 to 0.22 code is the bench's figure, which converts the ten-cycle run's drift
into code with a step a quarter to a third larger than the deck's at these codes, and 0.10 to
0.16 code is the preset itself, which lies above the code at which the deck's ring stands
still in every run.

The bare DCO's curve bows within each group of eight codes. After the hold its steps run from
4.49 ps (16 to 17) to 7.87 ps (22 to 23), and from rest code 13, the sweep's first code,
reads 4.87 ps short while the bias settles. The bench's fine step is the mean step from code
13 to code 25 over two sweeps from rest, so it is larger than the step near the preset. The
model takes the same step as its DCO gain.

The preset lies above the stand-still code because the quiet runs' period scatters. The
figure is taken from four or five dith_clk intervals in a 21 ns span, with the code read from
the logic's lines at the falling dith_clk edge inside each interval. That code reaches the
ring through the retiming one period later, so an interval that reads a new code has run one
period at the old one. The last interval of the second quiet run's span read code 19 but ran
one period at 18 and the first period at 19, 3.6 ps above code 18, and the figure took 5.9 ps
off both. The dith_clk edge also lags clk_out by 139.6 to 150.5 ps in a pattern of five
intervals, and the short period of the reference activity falls unevenly into a span of four
intervals. None of these averages out over four or five intervals. Applied to the frozen run
in 21 ns windows started every nanosecond from 20 to 111 ns (92 windows), the bench's figure
gives presets from 17.67 to 18.18, with a mean of 17.99 and a standard deviation of 0.14 code.
The ring's own periods over ten-period windows of the same run, paired with the retimed code
and moved to the preset by the deck's step, give a stand-still code of 17.98 with a standard
deviation of 0.026 code. The bench's preset of 18.1256 is one draw of the first kind, about
one standard deviation high.

Run through the model alone with the ten-cycle run's errors, dith_clk phase and transfer (no
simulation), the comparison gives 10.6 % with a fine step of 5.00 ps and the lock code at the
preset, and 6.4 % with 5.00 ps and a lock code of 18.0, against 24.22 % with the bench's step
and preset.

At code 18 the ten-cycle run's ring runs as the quiet runs' ring, and its codes and their
changes give the periods of the static codes. Neither the reference activity nor the code
changes cause the preset error. The fix it points to lies in two of the bench's figures. The
quiet runs' period should come from the ring's own clk_out periods, paired with the retimed
code and taken over whole reference cycles, which the decks already save. The step that
converts drift into code and sets the model's DCO gain should be the step at the codes around
the preset, measured after the dco bench's start hold or in the loop deck itself, and not the
mean over 13 codes. Neither change is made here, and ``model_agreement`` stays in
``signoff/pending``. The typ and fast corners, mismatch and the extracted layout were not
run, and the quiet runs were not run at half the step.

Attempt 2: the fix
------------------

The bench now takes both figures as the runs above point to (:doc:`../loop_bench`). The codes
around the preset are read after the dco bench's start hold. The quiet runs' period is the mean
of the ring's clk_out periods that start in two whole reference cycles of the judged span, each
paired with the retimed code inside the macro at its start, middle and end, with the periods in
which the code changes left out. The judged span grew from 21 to 23 ns to hold the last period
of the second cycle. The model's DCO gain and the preset error's conversion take the bare DCO's
mean step from one code below the preset's whole code to two above, while the gains are still
designed from the mean over the seven measured codes.

``signoff sim signoff/cauvet.toml loop --corner typ,slow,fast`` on the working tree on top of
commit 3a7da3c (schematic, three corners at once beside other runs) gave these figures.

======================================= ========= ========= =========
figure                                  typ       slow      fast
======================================= ========= ========= =========
mean step over seven codes (ps)         4.282     5.826     3.341
step at the preset (ps)                 4.810     5.075     3.533
preset (code)                           20.4030   17.9802   14.5751
``transistor_preset_error_codes``       -0.042    -0.072    -0.126
``loop.model_error_pct`` (%)            12.36     9.40      10.52
``loop.locked``                         1         1         1
``loop.phase_error_ps``                 -2.17     14.75     -2.08
bench CPU (s)                           3,373     2,690     3,846
======================================= ========= ========= =========

The model agrees with the ten-cycle run within 20 % at every corner, and ``model_agreement``
leaves ``signoff/pending``. The mean step at slow fell from 6.649 to 5.826 ps with the start
hold, and kp rose from 35 to 40. The CPU times are high because the three corners ran together
with other benches on the machine.

Earlier figures
---------------

``loop.model_error_pct`` compares the ten-cycle run's edge errors with the model's from the
same first error, preset and dith_clk phase, with the bench's own fine step and PFD and TDC
transfer (DR-37). In the sign-off run of 3be6583 (schematic) it was 14.65, 24.22 and
13.67 % at typ, slow and fast. A DCO gain or tau twice or half the measured ones gives 41 to
60 % against the recorded typ run (``tests/cases/loop_step_typ.txt``).
