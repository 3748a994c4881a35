Loop bench
==========

The loop bench closes Cauvet's loop with the analog blocks on transistors and the
loop logic (TDC decode, PI filter, sigma-delta modulator and code map) co-simulated in
Icarus through ngspice's ``d_cosim``. It runs at N = 5 with a 100 MHz reference and
prints ``loop.locked``, ``loop.phase_error_ps`` and ``loop.power_mw``.

Two runs
--------

The whole loop on transistors would take over 30 CPU minutes a corner with the two-half
TDC (2,509 and 2,610 s at typ, see :doc:`failures/tdc-two-half`), so the bench uses the
specification's two runs in its place. The settling run has a behavioural oscillator and
behavioural dividers fitted to the DCO's own bench runs at the corner, with the PFD, the
TDC and the logic as in the product. The transistor run has every block on transistors
for ten reference cycles, started near lock, and shows the right count and a correction
of the right sign. Each figure says which run made it.

Steps
-----

The bench runs in six steps, each on the corner's own models.

1. The DCO (bias, dco, outbuf and the divider as load) is measured at codes 0 and 63 of
   the bands near 500 MHz, and then at the seven codes around the interpolated lock code
   after the dco bench's start hold, with the dco bench's 10 ps step. The band whose codes
   bracket 2.000 ns becomes the preset band. The preset fine code is taken between the
   two neighbouring codes whose periods bracket 2.000 ns, with 10 fractional bits,
   because the modulator's mean period is the straight line between them. The mean step
   over the seven codes (``mean_fine_step_ps``) is the fine step of the loop gain
   g = N dT / tau from which the gains are designed.
2. The first quiet run: the whole macro ``cauvet_analog`` runs on transistors with the
   logic for 43 ns with kp = ki = 0, holding the preset of step 1. Its reference rises at
   2 ns, during reset, so that its first falling edge after reset writes the preset at
   7 ns and the preset lands before 20 ns. The modulator then dithers the code around
   the preset as in the closed loop, while the filter's output stays on the preset. The
   period at the preset's whole code is the mean of the ring's periods between rising
   edges of clk_out that start in two whole reference cycles from 20 ns, each paired with
   the retimed code inside the macro at its start, middle and end. A period in which the
   code changes is left out, and every other is moved to the whole code by the bare
   DCO's difference between the two codes, so that the dither's pattern does not enter
   the figure. Whole reference cycles hold the one ring period in five that the
   reference's switching shortens by 1.2 to 1.9 ps at slow
   (:doc:`failures/model-agreement-slow`). The deck's period at the preset is that figure
   plus the fraction of the bracketing step, and its difference from the bare DCO's line
   at the same code is the deck's offset. The first preset is the code at which the bare
   DCO's measured periods, each moved by that offset, reach 2.000 ns, between the two
   codes that bracket it. An offset of more than five fine steps stops the bench. A short
   run of the reference's kit buffer into the PFD, beside this one, gives the delay of
   that buffer, and a third run beside them gives the PFD and TDC transfer with the
   loop's drivers, whose tau sets the gains (below).
3. The behavioural DCO (``bench/models/dco_behav.sp``) takes the straight line through
   the periods that step 1 measured, moved so that it gives exactly 2.000 ns at the
   first preset (:doc:`failures/loop-behavioural-slope`). The
   behavioural divider (``bench/models/divider_behav.sp``) gives fb and dith_clk. They
   replace the bias, ring, divider and outbuf; the PFD and the TDC are the product's
   cells with the wire loads of ``cauvet_analog``. A 36 ns run with the reference held
   low gives this deck's feedback edge times.
4. The settling run: the behavioural deck runs with the reference on and the first
   preset. Its phase is placed so that the first comparison sees the feedback edge late
   by 11 TDC steps of the corner's tau, counting the delay of the reference's kit buffer.
   The loop runs for 46 reference cycles, of which the last 32 are judged.
5. The second quiet run holds the first preset, and its reference is placed against the
   first run's feedback edges so that its judged comparisons see about zero error. Its
   code pattern and its PFD and TDC events are then those of the closed loop near lock,
   and its offset, taken as in step 2, gives the bench's preset
   (:doc:`failures/loop-repairs-attempt-2`). The reference's phase sets when its preset
   is written, so the judged span runs for 23 ns from 20 ns or from half a dith_clk
   interval after the preset lands, whichever is later (``quiet_judged_from_ns``). The
   second run also gives the feedback edge times of the transistor loop.
6. The ten-cycle run: the transistor deck runs with the reference on for ten reference
   cycles at the bench's preset, placed so that the first comparison comes after 22 ns
   and sees the feedback edge late by 8 TDC steps. That start spreads the errors of the
   ten comparisons over several TDC steps, so that the correction gives a slope even
   where a preset error holds the error a few steps off zero. The record runs 1.7
   reference periods past the tenth comparison. Every cycle must own one feedback edge
   with exactly N = 5 edges of ``clk_out`` between consecutive feedback edges (the right
   count). The mean fine code from 1.5 to 2.5 reference periods after each comparison,
   where the word written after that comparison is held (it lands 1.3 to 1.7 periods
   after it at N = 5), fitted against that comparison's error by a straight line, must
   fall as the error rises (the right sign): a late feedback edge lowers the code, whose
   period rises with the code. The bench prints the slope in codes a TDC step, and the
   model's replay of the same run must give the same slope (below).

After step 2 the bench runs two chains at once in two threads, each with one ngspice
process and its own run folder: steps 3 and 4 in ``loop/settling`` and steps 5 and 6 in
``loop/transistor``. The behavioural DCO meets the target exactly at whatever preset it
is given, so the settling chain needs only the first preset and does not wait for the
second quiet run. The bench's wall time is steps 1 and 2 and the longer chain. Every
ngspice run prints its simulated time at each tenth of its record, from ngspice's own
reports, and every step prints its start and end.

``bias_en`` is a static bench level, high from the start as after power-up, so the bias
is settled at the operating point and the ring's period is steady from its first cycles
after ``en`` rises at 1 ns. With ``bias_en`` following ``en``, as before, the bias was
off at the operating point and the decks waited 36 ns for it after reset.

The reference of a run starts at a different time from the quiet run's, so its preset
lands at another time, and until then the code stays at its own preset's whole code.
Each run's reference is placed against the second quiet run's feedback edges with the
shift that this gives (``start_shift_expected_ps``): the difference between the two
whole codes' periods (the bare DCO's) from the ring's start at 1 ns until the run's
preset lands, then the run at 2.000 ns against the quiet run at its own preset.

The filter's gains and its gear window come from ``cauvet.model.loop_defaults`` for the
tau and fine step that the bench measures at its corner: 5 MHz over both synchroniser
outcomes and 50 degrees at N = 5, and a gear of 10 cycles (:doc:`model`). tau comes from
the PFD and TDC transfer with the loop's drivers (``cauvet.model_blocks.tdc_transfer``),
which step 2 runs beside the first quiet run at the bench's own 20 ps maximum step and
keeps in the run folder (``tdc_transfer.txt``). The TDC in the loop deck runs at that step,
so the bench reads its transfer there too, although halving the step moves tau by 1.1 ps
at typ (:doc:`model_blocks`). The bench prints tau and the gains with the preset.

Replay of the ten-cycle run
---------------------------

The ten-cycle run's TDC words are read from the q lines and sign at each falling
reference edge, where the filter takes them. ``cauvet.model.replay`` passes them through
the filter, with the same preset, gains and gear, and through the crossing (taken, as in
the event simulator) and the modulator, at the run's own write and dith_clk edges. The
code this gives is read like the run's, and its slope against the run's errors is the
model's slope (``transistor_code_per_step_model``). The two slopes agree when they differ
by at most a quarter of the larger (``transistor_slope_agrees``); ``transistor_codes_replayed``
is the share of the code samples after release that the replay gives exactly. A
proportional gain twice or half the run's changes the slope by more than that in the
model tests. ``loop.locked`` asks for the agreement. The replay feeds the run's own words
through the filter that the logic implements, so it checks the logic's arithmetic and not
the plant (DR-37).

Model agreement
---------------

``loop.model_error_pct`` compares the ten-cycle run's edge errors with the model's
(``cauvet.model.simulate``) from the same first error, preset and dith_clk phase
(``transistor_dith_phase_ps``, the median from a reference edge to the next rising dith_clk
edge), with the DCO's step at the preset and the PFD and TDC transfer of step 2, and with
the taken synchroniser edge, which the replay matched. The step at the preset
(``fine_step_ps``) is the bare DCO's mean step from one code below the preset's whole code to
two above, where the ten-cycle run's code moves. The step curve bows within each group of
eight codes, so at slow it is 5.0 to 5.4 ps where the mean over the seven codes is 6.6 ps. The DCO is taken to lock at the preset,
the code at which the quiet runs put the loop deck's period on target. The figure is the
largest gap between the two records over the first error, in percent
(``cauvet.model.step_error_pct``, :doc:`model`), against the specification's 20 %. A DCO
gain or a tau twice or half the measured ones gives 41 to 60 % against the recorded run
in ``tests/cases/loop_step_typ.txt``, where the measured ones give 16.5 %, and the pytest
cases hold both. The bench also prints the model's errors and words
(``model_errors_ps``, ``model_words``), and beside the run's own words the words that the
measured transfer reads at the run's errors (``transistor_bench_words``).

The bench also prints the phase's drift after the correction, the slope of the errors
from the fourth comparison on (``transistor_drift_ps_per_cycle``), and the preset error
(``transistor_preset_error_codes``): the preset less the code at which the phase would
stand still, which is the mean code from the fourth comparison to the tenth less the
phase gained between them over N times the step at the preset and the number of cycles.

Every transient deck of the bench runs on KLU (``option klu``). The route to the transistor
decks' operating point has changed with the deck, and a route fails on one solver or the
other with small changes of it (:doc:`failures/loop-fast-operating-point`). On the DCO
before :doc:`failures/dco-t0-attempt-3` they converged by the transient operating point,
and on the present sheets every deck converges on KLU by gmin stepping at typ, slow and
fast. A
transistor deck whose operating point fails on KLU is run once more on the sparse solver,
and each deck prints the solver and the route of its operating point. The transistor decks
run with a 20 ps maximum step (100 points in a DCO period). The settling run takes a
100 ps maximum step: over 8 reference cycles at typ it read the same errors as a 20 ps
step within one TDC decision (204.7 against 204.2 ps at the first cycle, 26.9 against
26.7 ps at the eighth) in 13 % less CPU time.

Code lines leave the bridge through kit buffers (``sg13g2_buf_2``) into the macro, the
TDC outputs and dith_clk reach the bridge through the same buffer, and the reference
enters through a kit buffer from a 50 ohm source with 80 ps edges. The divider ratio,
``bias_en``, ``en`` and ``rst_n`` are bench levels through 1 kohm. In the settling run the
bridge drives the behavioural DCO's code inputs directly, since they load nothing; the
clr line to the PFD keeps its kit buffer.

Lock
----

The phase error of a reference cycle is the feedback edge time minus the reference edge
time at the PFD inputs, both taken at half the supply on the rising edge. Edges are
paired by reference cycle: a reference edge owns the feedback edges that lie within half
a reference period of it. A cycle that owns no feedback edge (a slip) or more than one
fails. The loop is locked when, over the last 32 reference cycles of the run:

- no cycle fails,
- every phase error lies within +-150 ps,
- the mean of the first 16 and the mean of the last 16 differ by less than 10 ps, and
- the mean TDC word of the 32 cycles lies within one step of zero (a signed sum of at
  most 32), so that a loop held off by kp is not called locked.

The TDC words are read from the q lines and sign at each falling reference edge.
``cauvet.model.lock`` holds this definition for the bench and the model alike.

The settling run prints ``settling_locked``, 1 when all four hold, and ``mean_word``. The
transistor run prints ``transistor_count_ok``, ``transistor_sign_ok``,
``transistor_slope_agrees`` and ``transistor_replay_ok``, the last 1 when the model's
replay of the run's TDC words gives every code the logic put on the lines.
``loop.locked`` is 1 when all five are 1 and 0 otherwise. The held slope alone does not
always see a wrong kp: on a synthetic ten-cycle record of the model with the typ plant,
started five steps late with the DCO 0.1 code off the preset, a replay with kp doubled
gives a held slope within a quarter of the record's (-12.3 against -10.3 codes a
nanosecond), because the integral carries most of the held code there, while it matches
only 71 % of the codes (``tests/test_loop_bench.py``). ``loop.phase_error_ps`` is the mean phase error over the
settling run's last 32 cycles: it comes from the transistor PFD and TDC with a
behavioural DCO. ``loop.power_mw`` comes from the transistor run: the mean supply power,
over its last eight cycles, of the analog macro, its code drivers and the kit buffers that
carry the TDC outputs and dith_clk to the logic. Its row asks for the last 32 cycles of a
locked loop, which the ten-cycle run does not have. The logic's own power is not in it.

The lock transient plot draws the settling run's phase error and fine code over the model's
prediction (``cauvet.model.simulate``) from the same first phase error, preset, gains
and fine step. The code is read from the code lines at dith_clk's falling edges, half a
dith_clk cycle after they change. ``doc/img/lock_transient.png`` is the typ run of the
table below (commit b873645), drawn by ``python -m cauvet.loop_bench --analyse`` with
``--plot`` from its run folder (schematic, behavioural DCO and dividers).

Code line margins
-----------------

The transistor decks save the retimed fine lines with their complements inside each stage,
the nodes of each stage's tri-state buffers and the retiming's capture phase
(:doc:`code_retime`). After the bias has settled (from 20 ns) the bench judges every change
of the ten-cycle run's lines, and ``make loop-whole`` those of its 46 cycles with the prefix
``whole_``. A change of a stage's lines runs from the first line leaving 10 % of its swing to
the last one passing 90 %, and the stage's edges run from 20 % to 80 % of the supply on its
nodes (ca, cb, p1a and p1b for fine1, and p1a, p1b and fine2's mixing node for fine2). The
margin is the smaller of the time from the lines' settling to the start of the next edge
and the time from the end of the previous edge to the lines' first move, over every node of
the stage. A negative margin is a change that met an edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``fine1_line_margin_ps``, ``fine2_line_margin_ps``
     - worst margin over the changes of the run
   * - ``fine1_change_to_edge_ps``, ``fine2_change_to_edge_ps``
     - shortest time from the last line's 50 % crossing to the middle of the stage's next
       edge
   * - ``fine1_line_changes``, ``fine2_line_changes``
     - changes judged; the margin is printed only when there is one
   * - ``fine1_line_changes_after_record``, ``fine2_line_changes_after_record``
     - changes after the last edge that every node of the stage made in the record, which
       have no next edge to be judged against
   * - ``capture_setup_ps``, ``capture_hold_ps``
     - shortest time from a change of the logic's lines at the macro's ports (90 %) to the
       next rise of capture, and from the rise before it to the change's first move (10 %)
   * - ``capture_changes``, ``capture_changes_after_record``
     - changes of the logic's lines judged against capture, and changes that begin after
       the record's last rise of capture, which the record holds no capture of

``SIGNOFF_CORNER=typ SIGNOFF_DIR=/tmp/cl3-runs/loopc_typ nice -n 5 build/venv/bin/python -m
cauvet.loop_bench`` on commit 2f02b73 (schematic, with the retiming) locked in band 5 near
code 20.4. Its ten-cycle run held fine1's lines still and judged 11 changes of fine2's,
with a worst margin of 119.0 ps, and the capture saw the logic's lines settle at least
1,652.5 ps before its rise and move at least 299.9 ps after it. The other figures were:
settling drift 2.86 ps, worst error 6.43 ps, mean word 0.000 and ``loop.phase_error_ps``
-0.52 ps; ten-cycle slope -0.1361 codes a TDC step, equal to the replay, with the right
count and sign; preset error -0.154 code; ``loop.power_mw`` 1.71, which now includes the
retiming's clocks; ``loop.locked`` 1. It took 2,147 CPU s and 27.5 minutes of wall time
with other runs loading the machine (a load of 7 to 9 on its 8 cores). An earlier run on
commit c7f34a9, whose output gates took their pmos release from p1b, locked near code
16.5, judged 14 fine1 and 15 fine2 changes with worst margins of 37.5 and 99.1 ps, and took
1,947 CPU s. The loop with the retiming was not run at slow or fast.

Results
-------

``signoff sim signoff/cauvet.toml loop --corner typ,slow,fast`` on the working tree of commit
819f1ff (schematic, the three corners at once beside other benches) gave the figures below, with
the preset's codes read after the start hold and the quiet runs' period taken from clk_out.

======================================= ========= ========= =========
figure                                  typ       slow      fast
======================================= ========= ========= =========
``mean_fine_step_ps``                   4.282     5.826     3.341
``fine_step_ps`` (at the preset)        4.810     5.075     3.533
kp, ki registers                        39, 5     40, 5     37, 5
preset (code)                           20.4030   17.9802   14.5751
``loop.phase_error_ps``                 -2.17     14.75     -2.08
ten-cycle slope (codes a TDC step)      -0.1896   -0.1289   -0.1470
``transistor_preset_error_codes``       -0.042    -0.072    -0.126
``loop.model_error_pct``                12.36     9.40      10.52
``loop.power_mw``                       1.7222    1.3476    2.2466
``loop.locked``                         1         1         1
``cpu_s``                               3,373     2,690     3,846
======================================= ========= ========= =========

The table below gives an earlier bench at each corner on the schematic, from
``SIGNOFF_CORNER=C nice -n 5 build/venv/bin/python -m cauvet.loop_bench`` with
``SIGNOFF_DIR=/tmp/wl2-loop-C`` on commit b873645, with the PFD, TDC and divider at
0.2 fF/um. The three corners ran one after the other with other runs sharing the machine
(a load of 4 to 5 on its 8 cores). CPU time is the bench's ``cpu_s``, the user time of all
its ngspice processes, and wall time is the bench's own from start to end, which is its
serial chain. Every deck, behavioural and transistor, found its operating point on KLU by
gmin stepping, so no deck was run again on the sparse solver.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - preset band, kp, ki registers
     - 5, 31, 4
     - 2, 34, 4
     - 9, 31, 4
   * - bare preset, first preset, preset (codes)
     - 22.625, 22.316, 22.083
     - 20.388, 20.150, 19.877
     - 17.244, 17.341, 16.984
   * - deck's period, first and second quiet run (ps)
     - 2,001.72, 2,001.30
     - 2,001.68, 2,001.84
     - 1,999.74, 2,000.97
   * - second quiet run: judged from, errors seen (ns, ps)
     - 25.48, 12.8 and 18.3
     - 25.66, 7.5 and 13.9
     - 25.36, 5.2 and 12.2
   * - settling run: drift, worst \|x\|, mean word
     - 4.72 ps, 13.99 ps, 0.031
     - 4.87 ps, 24.60 ps, 0.000
     - 0.63 ps, 8.43 ps, 0.000
   * - ``settling_locked``, ``loop.phase_error_ps``
     - 1, +4.46 ps
     - 1, +12.87 ps
     - 1, -2.21 ps
   * - ten-cycle run: first error set, seen (ps)
     - 150.4, 156.1
     - 217.6, 225.9
     - 106.4, 108.1
   * - ten-cycle run: TDC words
     - 10 10 8 6 5 4 3 2 2 1
     - 10 8 8 7 6 4 4 3 2 2
     - 9 9 8 7 6 6 5 5 4 3
   * - slope measured, replayed (codes a TDC step)
     - -0.1465, -0.1465
     - -0.1592, -0.1592
     - -0.0941, -0.0941
   * - ``transistor_drift_ps_per_cycle``
     - -18.33
     - -23.07
     - -10.00
   * - ``transistor_preset_error_codes``
     - -0.173
     - +0.017
     - +0.176
   * - count, sign, slopes agree, ``loop.locked``
     - 1, 1, 1, 1
     - 1, 1, 1, 1
     - 1, 1, 1, 1
   * - ``loop.power_mw``
     - 1.609
     - 1.245
     - 2.125
   * - CPU time, wall time of the bench
     - 1,845 s, 19.5 min
     - 1,413 s, 13.7 min
     - 2,252 s, 26.1 min

The sign-off run of commit 5496d0c, on the same DCO with the PFD and divider at 0.1 fF/um,
gave preset bands 5, 2 and 9 at codes 22.07, 19.74 and 16.91, settling drift 4.03, 3.36
and 0.14 ps, ``loop.phase_error_ps`` +3.68, +10.60 and -1.16 ps, ten-cycle slopes -0.1216,
-0.1290 and -0.0898 codes a TDC step, preset errors -0.158, -0.108 and +0.136 code,
``loop.locked`` 1 at every corner, ``loop.power_mw`` 1.60, 1.23 and 2.11, and 1,974, 1,555
and 2,347 CPU s. The heavier loads move the static phase error by +0.8, +2.3 and -1.1 ps
and the power by under 1 %.

The settling runs start 11 TDC steps late (206.8, 299.2 and 146.3 ps set). The
ten-cycle runs' first errors lie within 6, 9 and 2 ps of those set, so the placement
holds, and the replay gives every code of each ten-cycle run. The preset lies 0.17 code
below, 0.02 above and 0.18 above the code at which the closed ring stands still at typ,
slow and fast.

The wall time splits as follows, by the elapsed times in the ngspice logs. The preset
search and the reference path take under a minute.

.. list-table::
   :header-rows: 1

   * - Run
     - typ
     - slow
     - fast
   * - first quiet run, 41 ns
     - 205 s
     - 161 s
     - 299 s
   * - settling chain: behavioural quiet run and settling run
     - 682 s
     - 608 s
     - 696 s
   * - transistor chain: second quiet run and ten-cycle run
     - 861 s
     - 596 s
     - 1,189 s

Whole transistor run
--------------------

``make loop-whole`` runs what the two runs stand in for: the preset search and both quiet
runs as above, then the 46 reference cycles with every block on transistors from 11 TDC
steps late, judged by the same lock definition (``cauvet.model.lock``). It is not part of
the sign-off run. Its figures carry the prefix ``whole_``, and its lock transient at typ
is ``doc/img/lock_transient_whole.png`` (the typ run of commit 65e4b4e below, drawn with
``--analyse FOLDER --whole --plot`` on commit d6a1d42, whose model takes the typ zero bin
of -17.5 to +1.5 ps).

The runs below are ``SIGNOFF_CORNER=C build/venv/bin/python -m cauvet.loop_bench --whole``
on commit 5ce09ab at typ, slow and fast (schematic, no mismatch), run at the same time
with other runs sharing the machine. Every deck found its operating point on KLU by gmin
stepping. The plot was drawn afterwards from the typ run's folder with ``--analyse
FOLDER --whole --plot``. CPU time is the user time of every ngspice process of the run,
the preset search and the quiet runs included.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - Preset band and code (``preset_fine``)
     - 5, 22.074
     - 2, 19.738
     - 9, 16.914
   * - Initial error (first comparison)
     - 210.5 ps
     - 310.6 ps
     - 146.7 ps
   * - Worst cycle of the last 32
     - 18.7 ps
     - 33.2 ps
     - 20.3 ps
   * - Drift (limit 10 ps)
     - 0.75 ps
     - 13.87 ps
     - 1.91 ps
   * - Mean TDC word of the last 32 (limit +-1)
     - 0.031
     - 0.000
     - -0.500
   * - Slips
     - 0
     - 0
     - 0
   * - ``whole_locked``
     - 1
     - 0
     - 1
   * - Static phase error (``whole_phase_error_ps``)
     - -11.9 ps
     - -20.0 ps
     - -14.0 ps
   * - Settling run's phase error, same commit
     - +3.7 ps
     - +10.6 ps
     - -1.2 ps
   * - Power over the last 32 cycles
     - 1.591 mW
     - 1.231 mW
     - 2.112 mW
   * - CPU time
     - 2,667 s
     - 1,898 s
     - 3,670 s

The settling runs' phase errors are the sign-off run's of commit 5496d0c, whose loop
decks are those of 5ce09ab. With the preset taken from the closed loop's own events, the
whole run now settles 16, 31 and 13 ps below the settling run, against 78, 147 and 33 ps
with the earlier preset, and its static phase error lies within the plan's +-50 ps
nominal budget at every corner.

At typ and fast the whole run locks. At typ the TDC reads zero from cycle 11 on, apart
from one +1 at cycle 28, and the error stays between -5 and -19 ps. At fast, where the TDC
has no zero bin, the words alternate between +1 and -1 around -15 ps, a bang-bang limit
cycle whose mean word is -0.5.

At slow the whole run does not lock. The TDC reads zero from cycle 15 on, and inside the
zero bin, 50 ps wide at slow (:doc:`blocks_corners`), the filter receives no error, so
the integrator holds the code it reached and the residual frequency error walks the
phase from -10 to -31 ps at about 0.7 ps a cycle, a 0.022-code error at slow's 6.29 ps
fine step. The two halves of the last 32 cycles then differ by 13.87 ps, over the 10 ps
drift limit, while every error stays within 33 ps. In a longer run the phase would leave
the bin and be pulled back, a limit cycle across the bin's width. The settling run at slow
locks because its behavioural DCO meets the target exactly at the preset, so it has no
residual error to walk. The cause is the slow zero bin (``tdc-zero-bin``), which must
shrink to about one tau (DR-12); see :doc:`failures/loop-whole-slow-drift`.

With the code retiming and the 0.2 fF/um loads on the PFD, the divider and their nets, the
same command on commit 65e4b4e (schematic, no mismatch, the three corners at once with four
to six other runs sharing the machine) locks at typ only. The typ and fast runs stopped
after their lock figures on a line change in the record's last period, and their figures
were measured again from their run folders with ``--analyse FOLDER --whole`` on commit
d6a1d42 (:doc:`failures/loop-whole-capture-end`). CPU time is the user time of the whole
command.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - Preset band and code (``preset_fine``)
     - 5, 20.358
     - 2, 18.123
     - 9, 14.739
   * - Initial error (first comparison)
     - 212.4 ps
     - 303.0 ps
     - 152.4 ps
   * - Worst cycle of the last 32
     - 39.6 ps
     - 36.7 ps
     - 8.0 ps
   * - Drift (limit 10 ps)
     - 2.34 ps
     - 14.29 ps
     - 0.42 ps
   * - Mean TDC word of the last 32 (limit +-1)
     - -0.438
     - 1.219
     - 1.156
   * - ``whole_locked``
     - 1
     - 0
     - 0
   * - Static phase error (``whole_phase_error_ps``)
     - -32.1 ps
     - +1.7 ps
     - -2.6 ps
   * - Power over the last 32 cycles
     - 1.724 mW
     - 1.342 mW
     - 2.248 mW
   * - fine2 line margin, capture setup and hold
     - 118.6, 1,599.4 and 347.3 ps
     - 162.6, 1,526.7 and 408.9 ps
     - 87.7, 1,655.7 and 313.0 ps
   * - CPU time
     - 4,587 s
     - 3,261 s
     - 5,723 s

No cycle slipped, and every fine2 line change and capture margin is positive. At typ the
TDC reads 0 and -1 from cycle 13 on and the phase sits between -24 and -40 ps. At slow
and fast the loop ends holding a word of +1 (with some +2 at fast and some 0 at slow), so
the proportional path carries about kp times one step of code, the preset's error, which
the integral path (ki/kp = 0.008) removes only over some hundred cycles. At fast the phase
then stays within -8 and +2 ps, but the mean word is 1.156. At slow the pull-in is slower
(word 2 from cycle 15 to 24 at about 3.3 ps a cycle) and the first half of the judged
cycles still carries it, so the drift is 14.29 ps as well. At the same phase error the
settling run at fast reads words of +1 and -1 (mean -0.125 in the sign-off run of
ec2eb71), so the TDC's balance point lies some ps lower with the transistor divider's fb
edge than with the behavioural one. See :doc:`failures/loop-whole-held-word`
(``whole-run-corners`` in the pending list).
