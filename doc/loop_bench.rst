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
   the dco bench's 10 ps step. The band and integer fine code whose period lies nearest
   2.000 ns become the preset codes.
2. The whole macro ``cauvet_analog`` runs with the logic for 60 ns with the reference
   held low, so the PFD stays cleared and the codes stay at their presets. This gives
   the feedback edge times of the loop as it will start.
3. The same deck runs with the reference on. Its phase is placed so that the first
   comparison sees the feedback edge late by 400 ps (11 TDC steps at typ), counting the
   delay of the reference's kit buffer, which a short run of that buffer into the PFD
   gives. The loop then runs for 14 reference cycles of settling and 32 more.

The loop deck contains 1,567 transistors and runs with a 20 ps maximum step (100 points
in a DCO period), which keeps it under 30 minutes of CPU (see :doc:`cpu_time`). The
default filter gains (kp = 70, ki = 40) come from ``cauvet.model.design_gains`` for the
loop gain g = N dT / tau measured at typ on the dco and TDC benches.

Code lines leave the bridge through kit buffers (``sg13g2_buf_2``) into the macro, the
TDC outputs reach the bridge through the same buffer, and the reference enters through a
kit buffer from a 50 ohm source with 80 ps edges. The divider ratio, ``en`` and
``rst_n`` are static bench levels through 1 kohm.

Lock
----

The phase error of a reference cycle is the feedback edge time minus the reference edge
time at the PFD inputs, both taken at half the supply on the rising edge. The loop is
locked when, over the last 32 reference cycles of the run:

- every phase error lies within +-150 ps, and
- the mean of the first 16 and the mean of the last 16 differ by less than 10 ps.

``loop.locked`` is 1 when both hold and 0 otherwise. ``loop.phase_error_ps`` is the mean
phase error over those 32 cycles, and ``loop.power_mw`` is the mean supply power of the
macro and its code drivers over the same cycles.
