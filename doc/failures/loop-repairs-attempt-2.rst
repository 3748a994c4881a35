Loop repairs, attempt 2: the preset at fast
===========================================

Attempt 1 of the loop repairs (:doc:`loop-fast-held-offset`) missed the ten-cycle run's
sign check at fast, where kp held the ring on a 0.4 code offset. Attempt 2 takes the same
four commits onto the present product and looks for the cause of that offset. Every
figure below comes from the schematic, N = 5.

Where the first error went
--------------------------

The ten-cycle run is placed against the quiet run's feedback edges. Attempt 1 placed it as
if both runs held the same whole code until their presets landed, but the quiet run held
the bare preset's whole code and the ten-cycle run the moved preset's. At fast those were
codes 11 and 10, 3.3 ps a period apart on the bare DCO, and at slow codes 26 and 27,
6.0 ps apart. Over the 16 or so periods from the ring's start to the run's landing this
is about 50 ps at fast and 97 ps at slow, the gaps between the errors set and seen
(66.5 against 16.5 ps at fast, 136.0 against 232.5 ps at slow). At typ both runs held
code 23. The fast run thus started 1.2 TDC steps late instead of 5, and kp's offset of
3 steps left no spread of errors for a slope.

The placement now counts the two whole codes' periods from the ring's start until the
run's preset lands (``placement_shift``), and the ten-cycle run starts 8 TDC steps late.

The code pattern
----------------

The quiet deck of attempt 1 (sparse solver, ``bias_en`` following ``en``) was run at fast
at the bare preset and at attempt 1's moved preset, with the same reference start
(20 ps maximum step, 750 and 744 CPU s). The deck's period at the preset, the dither's
pattern taken out code by code, was 2,000.994 ps at 11.038 and 2,000.059 ps at 10.710,
0.994 and 1.135 ps over the bare DCO's line at those codes. The pattern of a preset with
a fraction of 0.04 and of one with 0.71 thus moves the ring by 0.14 ps a period, a tenth
of the 1.3 ps that the closed ring missed by.

The operating point at fast
---------------------------

On the present sheets the loop deck found no operating point on KLU at fast: gmin and
source stepping failed and the transient operating point ended with every node at NaN
("Transient op failed, timestep too small"), on a 200 ps cut of the quiet deck (129 CPU s).
The sparse solver converged by source stepping in 160 CPU s. With ``en`` low and
``bias_en`` tied to it, the bias is off at the operating point and the interpolators'
nodes float (:doc:`loop-fast-operating-point`). ``bias_en`` is now high from the start,
as after power-up: KLU then converges by the transient operating point at typ, slow and
fast (89, 96 and 77 CPU s on 200 ps cuts), the bias is settled at time zero, and the decks
are judged from 30 ns instead of 42 ns.

The comparisons' phase
----------------------

The bench now makes two quiet runs at each corner (KLU, 20 ps maximum step). The first
holds the bare preset with the reference from 8 ns at whatever phase that gives (its
judged comparison lay 770 ps off at fast). The second holds the first run's preset, with its reference placed so that
its judged comparison lies near zero (2.6, 0.3 and 9.4 ps seen at typ, slow and fast), as
in the closed loop near lock. Against the bare DCO's line at its own preset, the second
deck ran slower than the first by 0.91, 0.38 and 0.95 ps a period at typ, slow and fast.
At fast that moved the preset from 10.48 to 10.19 code. Attempt 1's closed run at fast
stood still near 10.31 code, from its held code.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - bare preset, first preset, preset (codes)
     - 23.510, 23.936, 23.759
     - 26.401, 27.779, 27.719
     - 11.038, 10.482, 10.192
   * - first quiet run: deck's period, over the bare line (ps)
     - 1,997.80, -2.20
     - 1,991.42, -8.58
     - 2,001.82, +1.82
   * - second quiet run: deck's period, over the bare line (ps)
     - 2,000.91, -1.29
     - 2,000.38, -8.20
     - 2,000.95, +2.77

The step
--------

The second quiet deck of the fast run above was rerun at a 10 ps maximum step with
the same events (build folder of the run, 483 CPU s). The deck's period at the first
preset came out 1,991.65 ps against 2,000.95 ps at 20 ps, 6.5 ps below the bare DCO's
line (measured at 10 ps) where the 20 ps deck lay 2.8 ps above it. The ring's simulated
period in the loop deck thus moves by 9.3 ps a period, about three fine steps at fast,
when the step is halved. The first quiet deck at 10 ps (494 CPU s) lay
6.66 ps below the bare line, so at 10 ps the two decks differ by 0.13 ps a period where
they differed by 0.95 ps at 20 ps. At 10 ps the second deck's comparisons no longer sat
near zero (-159 ps seen, against -930 ps in the first), because its ring ran 9 ps a
period fast of the preset that the 20 ps run had set.

The cause of attempt 1's offset at fast is numerical: at the loop's 20 ps step the ring's
period depends on the time points that the run's other events set (DR-22), and a quiet
run whose PFD and TDC fire nanoseconds away from the feedback edge sets other time points
than the closed loop near lock, about 1 ps a period's worth at fast. The code pattern
moves the ring by a tenth of it, the supply is an ideal source in the deck, and the gap
between the two quiet decks falls from 0.95 to 0.13 ps a period when the step is halved. The second quiet
run takes the preset from the closed loop's own events, so it holds at the loop's step.
The step study of DR-22 later showed the loop bench's verdict holding at its 20 ps step
(:doc:`../step_study`).

Runs
----

The bench of commit 7abce52 was run by ``make loop`` (typ) and ``signoff sim
signoff/cauvet.toml loop --corner slow --out build/signoff/loop_slow`` and the same with
``fast``, the three at once on a machine loaded to about 11 on 8 cores. ``signoff sim``
stopped the fast bench at its 70-minute time-out during the ten-cycle run (2,237 CPU s by
then), so that run counts as failed; its ten-cycle deck was rerun by hand with ngspice in
the same folder and judged by ``python -m cauvet.loop_bench --analyse`` with the bench's
own figures (1,135 CPU s, with the machine less loaded).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - settling run: ``settling_locked``, drift, mean word
     - 1, 2.36 ps, 0.00
     - 1, 3.83 ps, 0.00
     - 1, 0.49 ps, 0.00
   * - ten-cycle run: first error set, seen (ps)
     - 150.4, 169.4
     - 217.6, 225.0
     - 106.4, 119.0
   * - ten-cycle run: TDC words
     - 10 9 8 6 5 4 3 2 1 0
     - 10 8 8 6 4 3 2 2 2 1
     - 10 9 8 6 5 3 3 2 1 1
   * - slope measured, replayed (codes a TDC step)
     - -0.127, -0.127
     - -0.148, -0.148
     - -0.131, -0.131
   * - ``transistor_preset_error_codes``
     - -0.128
     - -0.045
     - -0.199
   * - ``loop.locked``
     - 1
     - 1
     - 1
   * - CPU time of the bench
     - 2,971 s
     - 2,629 s
     - stopped at 2,237 s, 1,135 CPU s, with the machine less loaded

kp is 31/256 = 0.121 code a step at typ and 34/256 = 0.133 at slow and fast, near the
measured slopes. At typ the preset sits where the codes 23 and 24 change fine1's lines,
and the deck's period between the two quiet runs rose by 7.3 ps a code against the bare
DCO's 5.2 ps, so a preset moved along the bare line keeps about a tenth of a code there.

The CPU times above come from a machine loaded to about 11 on 8 cores, and the fast
corner's ``signoff sim`` stopped at its time-out. The repairs were then tried in the
sign-off's own run (``.ci/run`` on a clean clone of commit 29ee27e), together with wire
loads of 0.2 fF/um on the PFD and divider sheets and on fb, up, dn and dith_clk. The
first quiet deck found no operating point at typ and at fast. Gmin stepping and source
stepping failed on a singular matrix at a noise node of a TDC sampler device, and the
transient operating point then stopped with "timestep too small". The same typ deck cut to
200 ps converged by the transient operating point on the Sparse solver and failed on KLU
with or without its ``.nodeset``. The transient operating point steps the capacitors, so
the added wire loads are the likely trigger, but a run of the repairs on KLU without them
was not made in the sign-off's setting. The slow corner passed its quiet runs and took
34 minutes of wall time to reach its ten-cycle run, which puts the loop bench near the
hour that the whole run must keep.

The repairs and the wire loads were both taken back. The next attempt must give the KLU
deck a robust operating point (a Sparse operating point written out and loaded as the KLU
run's initial condition, or the ring's stopped levels held with ``.ic`` only for the
operating point) and cut the bench's serial chain, for example by splitting it into a
settling bench and a transistor bench as DR-30 allows. The loop's transistor figures also
wait for the step study, since halving the step moves the ring by three fine steps at
fast.
