Step study at typ
=================

The ring's simulated period depends on the simulator's maximum step, and the loop bench
takes the DCO's periods, its fine step and the TDC's tau from the other benches. A timing
figure holds at a maximum step where halving that step moves it by less than a tenth of
its margin. This study reruns every timing bench at typ at its own maximum step and at
half of it, and gives each figure at both steps with its margin.

Every run is on the schematic (xschem netlists of ``make netlists``) of commit 0dfff40,
with the step options of commit c0c41f3, which default to the benches' own steps, so the
sign-off runs the same decks as before. No run has mismatch. The runs shared the
machine with other designers' runs (a load of 9 to 12 on 8 cores), so their CPU times
are high against runs made alone.

Runs
----

Each command ran from the repository's root with ``SIGNOFF_DIR`` set to its own folder
under ``build/runs``. ``--step`` and ``--settling-step`` of the loop bench set the
maximum step of the transistor decks and of the behavioural decks (settling run) in ps.
``--step`` of the dco bench sets its maximum step. ``--max-step`` of the tdc bench sets
the transient's maximum step, and its ``--step`` is the delay sweep's step.

.. list-table::
   :header-rows: 1

   * - Bench
     - Command (``build/venv/bin/python -m``)
     - Maximum step
     - CPU time
   * - loop
     - ``cauvet.loop_bench``
     - 20 ps, settling run 100 ps (the bench's own)
     - 2,873 s
   * - loop
     - ``cauvet.loop_bench --step 10 --settling-step 50``
     - 10 ps, settling run 50 ps
     - 3,409 s
   * - dco
     - ``cauvet.dco_bench``
     - 10 ps (the bench's own)
     - 781 s
   * - dco
     - ``cauvet.dco_bench --step 5``
     - 5 ps
     - 1,322 s
   * - tdc
     - ``cauvet.tdc_bench --first -300 --step 10 --cycles 61``
     - 10 ps (the bench's own), 10 ps delay steps
     - 1,519 s
   * - tdc
     - ``cauvet.tdc_bench --first -300 --step 10 --cycles 61 --max-step 5``
     - 5 ps, 10 ps delay steps
     - 2,493 s
   * - tdc
     - ``cauvet.tdc_bench --first -80 --step 5 --cycles 33 --max-step 5``
     - 5 ps, 5 ps delay steps
     - 1,317 s

DCO bench
---------

The dco bench runs at 10 ps. Its rows are judged on the sign-off's runs with mismatch,
while this study ran one run without mismatch at each step. That a sample with mismatch
moves with the step as the nominal ring does is assumed and was not run. Band 4 is the
swept band at both steps. The limits are those of ``signoff/cauvet.limits.toml``, and each
margin is taken at the bench's own step. The fine curve's monotonicity is given by its
smallest step, whose margin is the step itself.

.. list-table::
   :header-rows: 1

   * - Figure
     - 10 ps
     - 5 ps
     - Difference
     - Limit
     - Margin
     - Under a tenth
   * - period, band 4, codes 0 to 63
     - 1,902.09 to 2,164.80 ps
     - 1,899.45 to 2,161.85 ps
     - -2.63 to -2.94 ps
     - none
     -
     -
   * - period, band 4, codes 23 and 24
     - 1,997.82, 2,002.85 ps
     - 1,995.07, 2,000.09 ps
     - -2.75, -2.76 ps
     - none
     -
     -
   * - period, codes 0 and 63 of the 16 bands
     -
     -
     - -1.02 to -7.16 ps (-0.09 to -0.17 %)
     - none
     -
     -
   * - ``fine_step_ps`` (band 4)
     - 4.1700
     - 4.1651
     - -0.0049 ps
     - none
     -
     -
   * - largest change of one fine step, band 4
     -
     -
     - 0.059 ps (code 41)
     - none
     -
     -
   * - ``fine_step_mean_max_ps`` (band 0)
     - 4.1947
     - 4.1900
     - -0.0047 ps
     - 8 ps
     - 3.81 ps
     - yes (0.38 ps)
   * - ``fine_step_ratio_max`` (code 40)
     - 1.4990
     - 1.5078
     - +0.0088
     - 2
     - 0.501
     - yes (0.050)
   * - smallest fine step, band 4 (code 8)
     - 2.325 ps
     - 2.311 ps
     - -0.014 ps
     - above 0
     - 2.33 ps
     - yes (0.23 ps)
   * - ``fine_reversals``
     - 0
     - 0
     -
     - 0
     -
     -
   * - ``fine_span_min_steps``
     - 1.2832
     - 1.2840
     - +0.0007
     - 1.2
     - 0.083
     - yes (0.008)
   * - ``band_overlap_min_codes``
     - 16
     - 16
     - 0
     - 1
     - 15
     - yes
   * - ``f_max_mhz`` (band 0, code 0)
     - 916.21
     - 917.07
     - +0.86 MHz
     - 600 MHz
     - 316.2 MHz
     - yes (31.6 MHz)
   * - ``f_min_mhz`` (band 15, code 63)
     - 227.75
     - 228.12
     - +0.37 MHz
     - 400 MHz
     - 172.2 MHz
     - yes (17.2 MHz)
   * - ``duty_min_pct``
     - 48.861
     - 48.851
     - -0.010
     - 45 (48 stretch)
     - 3.86 (0.86)
     - yes (0.086)
   * - ``duty_max_pct``
     - 49.366
     - 49.363
     - -0.003
     - 55 (52 stretch)
     - 5.63 (2.63)
     - yes (0.26)

Halving the step shortens every period by about 0.14 %, or 0.66 of a fine step at the
lock codes, and moves the steps between codes by at most 0.06 ps. Every row of the dco
bench holds at 10 ps. The periods have no row of their own. The loop bench takes them at
the dco bench's 10 ps for its preset and then measures the period again on its own deck,
so a common error of the bare ring's periods drops out of the preset. What it does take is
the fine step, whose error at 10 ps is 0.1 %.

TDC bench
---------

The tdc bench runs its transient at 10 ps and sweeps the delay in 10 ps steps from -900
to +900 ps, about 51 CPU minutes at typ alone. The study cuts the sweep to -300 to
+300 ps, the range of the sweep that gave the model's tau at typ (18.8 ps), so tau is
fitted here over counts 2 to about 16 and is not the whole sweep's figure. The zero bin was
run once more from -80 to +80 ps in 5 ps delay steps at 5 ps, so that it is known to one
5 ps delay step. The tau of that short sweep (18.01 ps, from counts 2 to 4) is not
compared. The plan asks for tau of at most 25 ps at typ and a zero bin about one tau wide
and centred. Only a zero bin's presence is checked (``make crossings``), so the width's
margin is the width itself, and the centre has no limit.

.. list-table::
   :header-rows: 1

   * - Figure
     - 10 ps, 10 ps delays
     - 5 ps, 10 ps delays
     - 5 ps, 5 ps delays
     - Limit
     - Margin
     - Under a tenth
   * - ``tau_ps``
     - 18.75
     - 18.62
     -
     - 25 ps
     - 6.25 ps
     - yes (0.63 ps), -0.13 ps
   * - ``offset_ps``
     - 0.00
     - -0.67
     - -0.75
     - none
     -
     -
   * - ``inl_lsb``
     - 0.80
     - 0.85
     -
     - none
     -
     -
   * - zero bin (``zero_low_ps`` to ``zero_high_ps``)
     - -5 to +5 ps
     - -5 to +5 ps
     - -7.5 to +7.5 ps
     - none
     -
     -
   * - ``zero_width_ps``
     - 10 ps
     - 10 ps
     - 15 ps
     - above 0
     - 10 ps
     - no (1 ps), +5 ps from the delay step
   * - ``zero_centre_ps``
     - 0
     - 0
     - 0
     - none
     -
     -
   * - ``ref_to_up_ps``, ``fb_to_dn_ps`` at zero delay
     - 85.50, 85.80
     - 85.50, 85.70
     - 85.50, 85.76
     - none
     -
     -

Tau moves by 0.13 ps when the maximum step is halved, so it holds at 10 ps. With 10 ps
delays both maximum steps read zero at 0 alone and one count at -10 and +10 ps, so the
maximum step does not move the zero bin at that resolution. With 5 ps delays the TDC
reads zero at -5, 0 and +5 ps, so the bin is between 10 and 20 ps wide around a centre
near 0, and the bench places its edges at -7.5 and +7.5 ps. The 5 ps change of the width
is the delay step's, and it is larger than a tenth of the width. A sweep from -15 to
+15 ps in 1 ps delay steps at 10 ps (``cauvet.tdc_bench --first -15 --step 1 --cycles 31
--jobs 2``, about 7 minutes for each of its two runs) reads zero from -9 to +9 ps and one
count at -10 and +10 ps, a bin of 19 ps centred at 0 to within 1 ps. The bench stopped on
its tau fit, which that sweep cannot give (no count over 1), and the zero bin was read from
its ngspice logs with ``cauvet.measure.tdc_zero_bin``. Both 5 ps runs agree with that bin,
but the 1 ps sweep was not run at 5 ps. The model's plant table holds a bin 20 ps wide
centred at +2.5 ps at typ.

Loop bench
----------

The loop bench runs its transistor decks at 20 ps and its settling run at 100 ps. The
half-step run halves both. Its preset search on the bare DCO stays at the dco bench's
10 ps in both runs, and the quiet run measures the period again at the loop's own step,
as the bench always does. The margins are those of the lock definition (each error within
+-150 ps, drift under 10 ps) and of the phase_error row (+-150 ps). The sign check asks
only for a negative slope, so its margin is the slope itself. The drift after the
correction is the straight-line slope of the ten-cycle run's last five errors.

.. list-table::
   :header-rows: 1

   * - Figure
     - 20 ps
     - 10 ps
     - Difference
     - Limit
     - Margin
     - Under a tenth
   * - ``loop_period_ps`` (quiet run, preset's whole code 23)
     - 1,998.210
     - 1,990.264
     - -7.95 ps (1.7 fine steps)
     - none
     -
     -
   * - ``preset_fine``
     - 23.328
     - 25.029
     - +1.70 codes
     - none
     -
     -
   * - ``phase_error_ps`` (settling run)
     - -25.16
     - -29.27
     - -4.11 ps
     - +-150 ps
     - 124.8 ps
     - yes (12.5 ps)
   * - ``worst_error_ps`` (settling run)
     - 29.76
     - 37.71
     - +7.95 ps
     - 150 ps
     - 120.2 ps
     - yes (12.0 ps)
   * - ``drift_ps`` (settling run)
     - 0.65
     - 8.49
     - +7.84 ps
     - 10 ps
     - 9.35 ps
     - no (0.94 ps)
   * - ``settling_locked``
     - 1
     - 1
     -
     -
     -
     -
   * - first error of the ten-cycle run (94.0 ps set)
     - 94.1
     - 260.6
     - +166.5 ps
     - none
     -
     -
   * - ``transistor_phase_error_ps``
     - -59.05
     - -6.82
     - +52.2 ps
     - +-150 ps
     - 91.0 ps
     - no (9.1 ps)
   * - ``transistor_code_per_step``
     - -0.1152
     - -0.0744
     - +0.041
     - below 0
     - 0.115
     - no (0.012)
   * - drift after the correction (ps a cycle)
     - -14.1
     - -25.2
     - -11.1
     - none
     -
     -
   * - ``transistor_count_ok``, ``transistor_sign_ok``, ``locked``
     - 1, 1, 1
     - 1, 1, 1
     -
     -
     -
     -
   * - ``power_mw`` (ten-cycle run)
     - 1.0705
     - 1.0741
     - +0.0036 mW
     - 8 mW
     - 6.93 mW
     - yes (0.69 mW)

The ten-cycle errors ran 94.1, 72.8, 51.5, 24.9, -1.8, -22.3, -38.8, -51.8, -66.7 and
-78.9 ps at 20 ps, and 260.6, 244.4, 206.0, 148.4, 102.4, 62.8, 28.6, 1.5, -16.9 and
-40.5 ps at 10 ps.

At 10 ps the loop deck's ring runs 7.9 ps a period faster than at 20 ps, and 7.1 ps
faster than the bare DCO at the same code and the same step (1,997.358 ps), so the preset
moved by 1.7 codes. The settling run, whose behavioural DCO follows the loop deck's period,
starts from the same frequency in both runs (1,998.87 and 1,998.80 ps at the preset) and
ends at the same phase (-24.8 and -24.3 ps over the last ten cycles). At 50 ps it swings further
on the way (down to -37.7 ps at cycle 18) and recovers slowly, so its drift over the
last 32 cycles rises from 0.65 to 8.49 ps. The static phase error holds at the bench's
steps, but the lock verdict's drift does not. This run cannot tell the settling run's
own step from the preset's fraction (0.33 against 0.03, which changes the modulator's
pattern), because both changed together.

The ten-cycle runs cannot be compared. The bench places the ten-cycle run from the quiet
run's feedback edges, and the quiet run holds the bare preset's whole code (23) while the
ten-cycle run holds the corrected preset's whole code until the reference starts. At
20 ps the correction stayed inside code 23 (23.51 to 23.33), and the first error came out
at the 94.0 ps set. At 10 ps it moved to code 25, the ring ran 2 codes slower for the
18 periods before the first comparison, and the first error came 166.5 ps late, at
260.6 ps. Its phase error, slope and drift after the correction therefore follow a
different start as well as a different step. The count and the sign are right at both
steps.

The settling run's own step
---------------------------

The settling run was then rerun with only its own step halved, so that the preset stays
the same (``cauvet.loop_bench --settling-step 50`` on commit ad44777, schematic, typ,
transistor decks at 20 ps, preset 23.3279 in both runs). Against the bench's own run of
the same commit it gave the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - 100 ps
     - 50 ps
     - Change
     - Limit
     - Holds
   * - ``phase_error_ps`` (settling run)
     - -25.16
     - -25.10
     - +0.06 ps
     - +-150 ps
     - yes
   * - ``worst_error_ps``
     - 29.76
     - 29.65
     - -0.11 ps
     - 150 ps
     - yes
   * - ``drift_ps``
     - 0.65
     - 0.67
     - +0.02 ps
     - 10 ps
     - yes (0.94 ps)

The settling run holds at its 100 ps step, so the drift of 8.49 ps in the run with both
steps halved came from the preset, which the transistor decks' 10 ps step moved by
1.7 codes, and not from the settling deck's own step. The settling run took 717 s at
50 ps against 678 s at 100 ps (KLU, other runs sharing the machine).

The loop bench on the present loop
----------------------------------

The runs above were made before the loop repairs, when the ten-cycle run was placed from a
quiet run at the bare preset's whole code. The loop bench now takes its preset from a
second quiet run and places the ten-cycle run against that run's feedback edges
(:doc:`loop_bench`), so the loop bench was run again at its own steps and with both
steps halved on commit 5ce09ab (schematic, typ, no mismatch, KLU, with other runs
sharing the machine):

* ``SIGNOFF_CORNER=typ build/venv/bin/python -m cauvet.loop_bench`` (20 ps, settling
  run 100 ps), 1,749 CPU s;
* ``SIGNOFF_CORNER=typ build/venv/bin/python -m cauvet.loop_bench --step 10
  --settling-step 50`` (10 ps, settling run 50 ps), 1,832 CPU s.

.. list-table::
   :header-rows: 1

   * - Figure
     - 20 ps
     - 10 ps
     - Difference
     - Limit
     - Margin
     - Under a tenth
   * - ``loop_period_ps`` (first quiet run)
     - 2,001.915
     - 1,998.690
     - -3.23 ps (0.70 fine step)
     - none
     -
     -
   * - ``preset_fine``
     - 22.0740
     - 22.6614
     - +0.59 codes
     - none
     -
     -
   * - ``phase_error_ps`` (settling run)
     - +3.68
     - -0.13
     - -3.81 ps
     - +-150 ps
     - 146.3 ps
     - yes (14.6 ps)
   * - ``worst_error_ps`` (settling run)
     - 11.01
     - 7.81
     - -3.20 ps
     - 150 ps
     - 139.0 ps
     - yes (13.9 ps)
   * - ``drift_ps`` (settling run)
     - 4.03
     - 3.95
     - -0.08 ps
     - 10 ps
     - 5.97 ps
     - yes (0.60 ps)
   * - ``mean_word`` (settling run)
     - 0.000
     - 0.000
     - 0
     - +-1
     - 1
     - yes
   * - first error of the ten-cycle run (150.4 ps set)
     - 154.0
     - 159.4
     - +5.4 ps
     - none
     -
     -
   * - ``transistor_phase_error_ps``
     - 13.27
     - 7.26
     - -6.01 ps
     - +-150 ps
     - 136.7 ps
     - yes (13.7 ps)
   * - ``transistor_code_per_step`` (replay)
     - -0.1216 (-0.1216)
     - -0.0978 (-0.0978)
     - +0.0238
     - below 0
     - 0.1216
     - no (0.0122)
   * - ``transistor_drift_ps_per_cycle``
     - -19.51
     - -18.00
     - +1.51
     - none
     -
     -
   * - ``power_mw`` (ten-cycle run)
     - 1.5981
     - 1.5960
     - -0.0021 mW
     - 8 mW
     - 6.40 mW
     - yes (0.64 mW)
   * - ``locked``, ``transistor_count_ok``, ``transistor_sign_ok``, ``transistor_slope_agrees``
     - 1, 1, 1, 1
     - 1, 1, 1, 1
     -
     -
     -
     -

The ring runs 3.2 ps a period faster at 10 ps, and the bench's preset follows it by
0.59 codes, as it should, because the bench measures the period on its own deck. Every
figure that enters the lock verdict and the phase_error row holds at 20 ps: the settling
run's phase error, worst error and drift, and the ten-cycle run's phase error. Both
ten-cycle runs start within 9 ps of the error they were placed for. The slope of the
correction moves by a fifth (TDC words 9, 9, 8, 7, 6, 4, 3, 2, 2, 1 at 20 ps against
10, 8, 8, 6, 5, 4, 2, 2, 1, 0 at 10 ps), more than a tenth of its distance from zero.
The slope follows the sequence of words that the run happens to read, and at each step
the model's replay of the same words gives the same slope, so the verdict that uses it
(agreement with the replay, and its sign) holds at both steps. Its value is not a
settled figure, and it is printed as the run's slope, not as the loop's gain.

The TDC's zero bin at 5 ps
--------------------------

The zero bin's 1 ps delay sweep was run again at a 5 ps maximum step on commit 5ce09ab
(``SIGNOFF_CORNER=typ build/venv/bin/python -m cauvet.tdc_bench --first -15 --step 1
--cycles 31 --jobs 2 --max-step 5``, schematic, 690 CPU s). As at 10 ps the bench stops
on its tau fit, which a sweep of zero and one counts cannot give, and the bin was read
from the two runs' ngspice logs with ``cauvet.measure.tdc_zero_bin``. The TDC reads zero
from -8 to +9 ps and one count at -9 and +10 ps, a bin from -8.5 to +9.5 ps (18 ps wide,
centred at +0.5 ps) against -9.5 to +9.5 ps (19 ps, centred at 0) at 10 ps. The width moves
by 1 ps against a tenth of its 19 ps margin, so the zero bin holds at the tdc bench's
10 ps step. No sample was held wrong between the two samplers (``hold_errors`` = 0).

The dco bench through the retiming
----------------------------------

Since commit bf96add the dco bench runs its band ends (run (a)) at 15 ps, or 55 steps in
band 0's estimated period where that is shorter (13 ps at fast), and its fine sweep through
the retiming (run (b)) at its own step (:doc:`dco_bench`). Each corner was run without
mismatch at the bench's steps and with both halved (``SIGNOFF_CORNER=C
build/venv/bin/python -m cauvet.dco_bench`` with ``--step`` and ``--band-ends-step``,
schematic, each run in its own ``SIGNOFF_DIR``), on commit bf96add. At fast the sweep was
also run at 6.5 and 3.25 ps with the band ends at 13 ps. Band 5, 2 and 9 are the swept
bands at typ, slow and fast in every run. The margins are those of
``signoff/cauvet.limits.toml``, taken at the bench's own step, and the code line margins
are held against zero.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, 15 and 10 ps
     - typ, 7.5 and 5 ps
     - slow, 15 and 10 ps
     - slow, 7.5 and 5 ps
     - Tenth of the margin, typ and slow
   * - ``f_min_mhz``
     - 243.69
     - 244.63
     - 174.45
     - 174.80
     - 15.6, 22.6 MHz
   * - ``f_max_mhz``
     - 1,041.93
     - 1,043.52
     - 734.11
     - 734.70
     - 44.2, 13.4 MHz
   * - ``band_overlap_min_codes``
     - 17
     - 17
     - 18
     - 18
     - 1.6, 1.7
   * - ``fine_span_min_steps``
     - 1.3845
     - 1.3882
     - 1.4088
     - 1.4104
     - 0.018, 0.021
   * - ``fine_step_mean_max_ps``
     - 4.622
     - 4.616
     - 6.506
     - 6.498
     - 0.34, 0.15 ps
   * - ``fine_step_ratio_max``
     - 1.4885 (code 47)
     - 1.4931 (code 39)
     - 1.4194 (code 47)
     - 1.4181 (code 39)
     - 0.051, 0.058
   * - smallest step (code 8 to 9)
     - 1.941 ps
     - 1.902 ps
     - 3.001 ps
     - 2.966 ps
     - 0.19, 0.30 ps
   * - ``duty_min_pct``, ``duty_max_pct``
     - 48.630, 49.472
     - 48.637, 49.470
     - 47.345, 48.806
     - 47.348, 48.808
     - 0.36 and 0.55, 0.23 and 0.62
   * - ``fine1_line_margin_ps``
     - 40.58
     - 40.49
     - 66.96
     - 67.09
     - 4.1, 6.7 ps
   * - ``fine2_line_margin_ps``
     - 116.79
     - 117.37
     - 161.28
     - 161.48
     - 11.7, 16.1 ps
   * - ``t0_ps``
     - 959.75
     - 958.30
     - 1,362.19
     - 1,361.09
     - no row
   * - CPU time
     - 434 s
     - 706 s
     - 471 s
     - 827 s
     -

At fast the sweep at 10 ps did not hold the step ratio. The rows from the band ends are
given at 13 and 6.5 ps, and the sweep's at 10, 6.5, 5 and 3.25 ps.

.. list-table::
   :header-rows: 1

   * - Figure, fast
     - band ends 13 ps
     - band ends 6.5 ps
     - Tenth of the margin
   * - ``f_min_mhz``
     - 332.38
     - 334.20
     - 6.8 MHz
   * - ``f_max_mhz``
     - 1,438.76
     - 1,442.16
     - 83.9 MHz
   * - ``fine_span_min_steps``
     - 1.3815
     - 1.3848
     - 0.018
   * - ``fine_step_mean_max_ps``
     - 3.406
     - 3.393
     - 0.46 ps
   * - ``duty_min_pct``, ``duty_max_pct``
     - 48.771, 49.599
     - 48.772, 49.595
     - 0.38, 0.54
   * - ``t0_ps``
     - 695.04
     - 693.41
     - no row

.. list-table::
   :header-rows: 1

   * - Figure, fast
     - sweep 10 ps
     - sweep 6.5 ps
     - sweep 3.25 ps
     - sweep 5 ps (band ends 6.5 ps)
   * - ``fine_step_ratio_max``
     - 1.4098
     - 1.4945 (code 39)
     - 1.4828 (code 39)
     - 1.4820 (code 39)
   * - smallest step (code 8 to 9)
     - not kept
     - 1.427 ps
     - 1.407 ps
     - 1.390 ps
   * - ``band_overlap_min_codes``
     - 18
     - 18
     - 17
     - 18
   * - ``fine1_line_margin_ps``
     - 25.30
     - 25.93
     - 25.96
     - 25.86
   * - ``fine2_line_margin_ps``
     - 86.46
     - 87.00
     - 87.27
     - 87.16
   * - CPU time of the sweep
     - not kept
     - 348 s
     - 616 s
     - 417 s

Halving the sweep's step from 10 to 5 ps at fast (with the band ends at 6.5 ps, in the same
band) moved the step ratio by 0.072, more than a
tenth of its margin (0.059), while 6.5 to 3.25 ps moved it by 0.012 against 0.051. The fast
ring's edges are the sharpest and its fine step the smallest (3.3 ps), so the sweep's step
is scaled with the corner's gate delay: 10 ps at typ and slow and 6.5 ps at fast and at
the crossings (``sweep_step`` in ``cauvet/dco_bench.py``). Every other figure above moves by
less than a tenth of its margin when its step is halved, at every corner. The 6.5 ps sweep
took 348 CPU s, against 307 to 315 s for the 10 ps sweep with mismatch in the sign-off run
of commit bf96add. The slew ratios, which no row judges,
moved by at most 0.08 (fine2's mixing node at fast, 4.481 to 4.403). With mismatch the
study was not run.

What is left
------------

Every figure of the dco bench holds at its own steps (band ends at 15 ps, 13 ps at fast,
and the sweep at 10 ps, 6.5 ps at fast), and so do the TDC's tau over the cut sweep, its
zero bin at 1 ps delays, and every figure of the loop bench that enters its verdict. The
whole tdc sweep from -900 to +900 ps was not run at 5 ps, no loop run was made at 5 ps,
and ``make loop-whole`` was not run at 10 ps (about an hour of CPU at typ). The loop bench
was run at typ only, and nothing was run with mismatch.
