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

The bench runs in five steps, each on the corner's own models.

1. The DCO (bias, dco, outbuf and the divider as load) is measured at codes 0 and 63 of
   the bands near 500 MHz, and then at the codes around the interpolated lock code, with
   the dco bench's 10 ps step. The band whose codes bracket 2.000 ns becomes the preset
   band. The preset fine code is taken between the two neighbouring codes whose periods
   bracket 2.000 ns, with 10 fractional bits, because the modulator's mean period is
   the straight line between them. The mean step over the measured codes is the fine
   step of the loop gain g = N dT / tau.
2. The whole macro ``cauvet_analog`` runs on transistors with the logic for 62 ns with
   the reference held low, so the PFD stays cleared and the code stays at the preset's
   whole code. This gives the feedback edge times of the transistor loop. The mean
   period over the dith_clk edges after 42 ns, when the bias has settled, is compared
   with the bare DCO's period at the same code, and the preset is moved by the
   difference over the fine step, so that it holds for the whole deck. A difference of
   more than five fine steps stops the bench.
3. The behavioural DCO (``bench/models/dco_behav.sp``) takes the straight line through
   the periods that step 1 measured, moved by the difference that step 2 found. The
   behavioural divider (``bench/models/divider_behav.sp``) gives fb and dith_clk. They
   replace the bias, ring, divider and outbuf; the PFD and the TDC are the product's
   cells with the wire loads of ``cauvet_analog``. A 36 ns run with the reference held
   low gives this deck's feedback edge times.
4. The settling run: the behavioural deck runs with the reference on. Its phase is
   placed so that the first comparison sees the feedback edge late by 11 TDC steps of
   the corner's tau, counting the delay of the reference's kit buffer, which a short run
   of that buffer into the PFD gives. The loop runs for 46 reference cycles, of which the
   last 32 are judged.
5. The transistor run: the deck of step 2 runs with the reference on for ten reference
   cycles, placed so that the first comparison comes after the bias has settled (42 ns)
   and sees the feedback edge late by 5 TDC steps, inside the lock window at every
   corner. Every cycle must own one feedback edge with exactly N = 5 edges of
   ``clk_out`` between consecutive feedback edges (the right count). The mean fine code
   over the reference cycle after each comparison, fitted against that comparison's
   error by a straight line, must fall as the error rises (the right sign): a late
   feedback edge lowers the code, whose period rises with the code. The bench prints the
   slope in codes a TDC step.

Steps 3 and 4 and step 5 share only the preset and step 2's feedback edges, so they run
at once, each chain as one ngspice process in a run folder of its own (``loop/settling``
and ``loop/transistor`` in the bench's folder). The bench's serial chain is steps 1 and 2
and the longer of the two chains, which is the settling run.

The filter's gains and its gear window come from ``cauvet.model.loop_defaults`` for the
corner's tau (the tdc bench's figure in the model's plant table) and the fine step that
step 1 measured. The bench prints them with the preset.

The transistor decks run with a 20 ps maximum step (100 points in a DCO period). The
settling run takes a 100 ps maximum step: over 8 reference cycles at typ it read the
same errors as a 20 ps step within one TDC decision (204.7 against 204.2 ps at the
first cycle, 26.9 against 26.7 ps at the eighth) in 13 % less CPU time. The DCO runs of
step 1 and the behavioural decks of steps 3 and 4 use the KLU solver. The transistor
decks stay on the Sparse solver, because on KLU their operating point failed at fast
(:doc:`failures/loop-repairs-attempt-2`).

Code lines leave the bridge through kit buffers (``sg13g2_buf_2``) into the macro, the
TDC outputs and dith_clk reach the bridge through the same buffer, and the reference
enters through a kit buffer from a 50 ohm source with 80 ps edges. The divider ratio,
``en`` and ``rst_n`` are static bench levels through 1 kohm. In the settling run the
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
- every phase error lies within +-150 ps, and
- the mean of the first 16 and the mean of the last 16 differ by less than 10 ps.

The settling run prints ``settling_locked``, 1 when all three hold. The transistor run
prints ``transistor_count_ok``, ``transistor_code_per_step`` and ``transistor_sign_ok``. ``loop.locked`` is 1 when all
three are 1 and 0 otherwise. ``loop.phase_error_ps`` is the mean phase error over the
settling run's last 32 cycles: it comes from the transistor PFD and TDC with a
behavioural DCO. ``loop.power_mw`` comes from the transistor run: the mean supply power,
over its last eight cycles, of the analog macro, its code drivers and the kit buffers that
carry the TDC outputs and dith_clk to the logic. Its row asks for the last 32 cycles of a
locked loop, which the ten-cycle run does not have. The logic's own power is not in it.

The lock transient plot draws the settling run's phase error and fine code over the model's
prediction (``cauvet.model.simulate``) from the same first phase error, preset, gains
and fine step. The code is read from the code lines at dith_clk's falling edges, half a
dith_clk cycle after they change.

Whole transistor run
--------------------

``make loop-whole`` runs what the two runs stand in for: steps 1 and 2 above, then the
46 reference cycles with every block on transistors from 11 TDC steps late, judged by
the same lock definition. It is not part of the sign-off run. Its figures carry the
prefix ``whole_``, and its lock transient is ``doc/img/lock_transient_whole.png``.

The whole run locks at typ, slow and fast. Every figure in the table comes from the
schematic with the two-half TDC. The typ run is ``make loop-whole`` on commit e3f4e33,
whose deck still held the operating point with the ``.ic`` that the next commit turned
into a ``.nodeset``. The slow and fast runs are
``SIGNOFF_CORNER=slow build/venv/bin/python -m cauvet.loop_bench --whole`` and the same
with ``fast``, on commit 264db78, run at the same time at nice 15 with a sign-off run
sharing the machine. Their lock transients were drawn under ``build/`` and are not kept.
The settling run's phase error is the sign-off run's of commit d01d5a6 at the same
corner. CPU time is the user time of every ngspice process of the run, the preset search
and the quiet run included.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - Commit
     - e3f4e33
     - 264db78
     - 264db78
   * - ``whole_locked``
     - 1
     - 1
     - 1
   * - Initial error (first comparison)
     - 208.1 ps
     - 325.7 ps
     - 112.6 ps
   * - Worst cycle of the last 32
     - 108.8 ps
     - 134.9 ps
     - 38.6 ps
   * - Drift
     - 1.56 ps
     - 4.29 ps
     - 5.38 ps
   * - Slips
     - 0
     - 0
     - 0
   * - Static phase error (``whole_phase_error_ps``)
     - -102.1 ps
     - -121.3 ps
     - -32.2 ps
   * - Settling run's phase error, sign-off run of d01d5a6
     - -24.5 ps
     - +25.6 ps
     - +0.7 ps
   * - Power over the last 32 cycles
     - 1.068 mW
     - 0.836 mW
     - 1.369 mW
   * - CPU time
     - 2,678 s
     - 2,229 s
     - 3,171 s

The first comparison was set 11 TDC steps late, which is 207, 299 and 146 ps with the
plant table's tau at typ, slow and fast. At slow the worst cycle lies 15 ps inside the
lock window. The 46-cycle deck's operating point converged by the transient operating
point at slow and by source stepping at fast, after gmin stepping had failed at both
(:doc:`failures/loop-fast-operating-point`).

Two differences between the whole run and the settling run are seen and not yet
explained. The whole run settles below the settling run at every corner, by 78 ps at
typ, 147 ps at slow and 33 ps at fast, so the static phase error depends on what drives
fb into the PFD (the transistor divider against the bridge's 30 ps ramp) or on the ring.
And at typ the whole run holds a mean code near 23.8 where the settling run holds 23.3:
the ring in the closed loop runs 1 to 2 ps a period faster than in the run with the
reference held low at the same code. The ring's simulated period at a 20 ps maximum step
moves by that much with the run's other time points
(:doc:`failures/loop-short-run-start`), which is also why the ten-cycle transistor run
drifts after its correction. Both rows are met at every corner either way (phase_error
is within +-150 ps), and the phase error row names the settling run.

The review's repairs of the preset (a quiet run with the modulator running), the gear,
the gains, the lock definition (mean TDC word) and the ten-cycle run's replay by the model
were built and run at typ, slow and fast. They locked at typ and slow and missed the
ten-cycle run's sign check at fast, so the bench above does not carry them yet
(:doc:`failures/loop-fast-held-offset`).
