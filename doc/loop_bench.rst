Transistor loop bench
=====================

The loop bench closes Cauvet's loop with every analog block on transistors and the
loop logic (TDC decode, PI filter, sigma-delta modulator and code map) co-simulated in
Icarus through ngspice's ``d_cosim``. It runs at N = 5 with a 100 MHz reference and
prints ``loop.locked``, ``loop.phase_error_ps`` and ``loop.power_mw``.

Set-up
------

The bench runs in three steps, each on the corner's own models.

1. The DCO (bias, dco, outbuf and the divider as load) is measured at codes 0 and 63 of
   the bands near 500 MHz, and then at the codes around the interpolated lock code, with
   the dco bench's 10 ps step. The band whose codes bracket 2.000 ns becomes the preset
   band. The preset fine code is taken between the two neighbouring codes whose periods
   bracket 2.000 ns, with 10 fractional bits, because the modulator's mean period is
   the straight line between them. The mean step over the measured codes is the fine
   step of the loop gain g = N dT / tau.
2. The whole macro ``cauvet_analog`` runs with the logic for 62 ns with the reference
   held low, so the PFD stays cleared and the code stays at the preset's whole code. This
   gives the feedback edge times of the loop as it will start. The mean period over the
   dith_clk edges after 42 ns, when the bias has settled, is compared with the bare
   DCO's period at the same code, and the preset is moved by the difference over the
   fine step, so that it holds for the whole deck.
3. The same deck runs with the reference on. Its phase is placed so that the first
   comparison sees the feedback edge late by 11 TDC steps of the corner's tau, counting
   the delay of the reference's kit buffer, which a short run of that buffer into the
   PFD gives. The loop then runs for 46 reference cycles, of which the last 32 are
   judged.

The filter's gains and its gear window come from ``cauvet.model.loop_defaults`` for the
corner's tau (the tdc bench's figure in the model's plant table) and the fine step that
step 1 measured. The bench prints them with the preset.

The loop deck runs with a 20 ps maximum step (100 points in a DCO period), which keeps it
under 30 minutes of CPU (see :doc:`cpu_time`).

Code lines leave the bridge through kit buffers (``sg13g2_buf_2``) into the macro, the
TDC outputs and dith_clk reach the bridge through the same buffer, and the reference
enters through a kit buffer from a 50 ohm source with 80 ps edges. The divider ratio,
``en`` and ``rst_n`` are static bench levels through 1 kohm.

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

``loop.locked`` is 1 when all three hold and 0 otherwise. ``loop.phase_error_ps`` is the
mean phase error over those 32 cycles. ``loop.power_mw`` is the mean supply power over
the same cycles of the analog macro, its code drivers and the kit buffers that carry the
TDC outputs and dith_clk to the logic. The logic's own power is not in it.

The lock transient plot draws the run's phase error and fine code over the model's
prediction (``cauvet.model.simulate``) from the same first phase error, preset, gains
and fine step. The code is read from the code lines at dith_clk's falling edges, half a
dith_clk cycle after they change.
