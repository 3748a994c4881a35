DCO resized for routed wire loads, attempt 1
============================================

The first-cut ring was sized against wire loads of 0.1 fF/um. With every DCO-side load at
0.2 fF/um and the interpolators' mixing nodes (and the buffers' drain straps on them) at
0.3 fF/um, band 0 at code 0 measured 1.328 ns at typ and 1.913 ns (523 MHz) at slow, under
the 600 MHz of range_high. These figures come from a short deck on the dco bench's own
control (bands 0 and 1 at codes 0 and 63, 10 ps step, no mismatch) on the schematic
netlists of commit 7aefac8 with the loads raised.

Commit 3334704 resized the ring for the new loads, and was reverted because the loop bench
failed with it. Its sizes are kept in that commit for the next attempt.

.. list-table::
   :header-rows: 1

   * - Part
     - First cut
     - Commit 3334704
   * - coarse cell
     - NAND 2/1.5/3 um, MUX 5/3/1.5/3 um
     - every width 1.5 times, devices of 2 um and more in two fingers
   * - fine1 buffers
     - 0.8/0.4 um
     - 2.4/1.2 um, two fingers
   * - fine1 ramp drivers
     - sources 20/10 um, inputs 3/1.5 um
     - sources 80/18 um (1 um long), inputs 4/2 um in two fingers
   * - fine1 output inverters
     - 4/2 um
     - 10/5 um, two fingers
   * - span cell extra loads
     - 2/1.5 um
     - 3.2/2.4 um (first load 3/2.25 um, as the wider cell's NAND input)
   * - fine2 buffers
     - 0.8/0.4 um, sources 6/3 um
     - 2.4/1.2 um in two fingers, sources 32/16 um (0.26 um long)
   * - fine2 restoring inverter
     - 3/1.5 um
     - 6/3 um, two fingers

Half a period of band 0 at code 0 split as below at typ, in the short deck.

.. list-table::
   :header-rows: 1

   * - Stage
     - First cut, new loads
     - Commit 3334704
   * - coarse cell 0 (dco_out to ca)
     - 139 ps
     - 112 ps
   * - fine1 ramp driver (ca to ca_ramp)
     - 121 ps
     - 138 ps
   * - fine1 bank (ca_ramp to mix_a)
     - 148 ps
     - 123 ps
   * - fine1 output inverter (mix_a to p1a)
     - 63 ps
     - 52 ps
   * - fine2 bank (p1a to mix)
     - 110 ps
     - 71 ps
   * - restoring inverter (mix to dco_out)
     - 88 ps
     - 52 ps

``signoff sim signoff/cauvet.toml dco --corner typ,slow,fast -j 2`` on commit 3334704 (the
schematic, 5 mismatch samples a corner) met every row that is met today and fine_span as
well. fine_monotonic and fine_step_ratio got worse.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - t0_ps
     - 1081 to 1096
     - 1534 to 1556
     - 778 to 789
   * - f_max_mhz
     - 913 to 925
     - 643 to 652
     - 1268 to 1286
   * - f_min_mhz
     - 230 to 232
     - 164 to 165
     - 315 to 317
   * - coarse_step_ps
     - 198 to 199
     - 277 to 278
     - 145 to 146
   * - band_overlap_min_codes
     - 11 to 16
     - 11 to 16
     - 13 to 17
   * - fine_span_min_steps
     - 1.22 to 1.34
     - 1.21 to 1.34
     - 1.24 to 1.36
   * - fine_reversals
     - 0 to 3
     - 0 to 5
     - 0 to 3
   * - fine_step_mean_max_ps
     - 4.1 to 4.5
     - 5.8 to 6.2
     - 3.1 to 3.3
   * - fine_step_ratio_max
     - 1.38 to 2.36
     - 1.35 to 2.31
     - 1.39 to 2.05
   * - duty_min_pct to duty_max_pct
     - 49.0 to 50.5
     - 48.7 to 50.7
     - 49.3 to 50.5
   * - slew_ratio_fine1
     - 1.51 to 1.63
     - 1.60 to 1.71
     - 1.52 to 1.63
   * - slew_ratio_fine2
     - 3.13 to 3.74
     - 3.09 to 3.81
     - 3.28 to 3.81
   * - cpu_s a run
     - 467 to 494
     - 411 to 491
     - 374 to 394

Twelve of the fifteen runs had reversals (three before), and five had a step ratio over 2
(three before). fine1's ramps sat inside DR-8's window of 1.5 to 3 and fine2's mixing node
did not.

``make loop`` at typ on the same commit stopped in its quiet run: the loop deck's period
at the preset code was 2200.7 ps against the bare DCO's 1997.9 ps, more than five fine
steps apart. Unlike the dco bench, which starts from the operating point, the loop deck
raises bias_en at 1 ns, and the DCO period taken from dith_clk was still falling 57 ns
later (2992 ps at 37 ns, 2415 ps at 43 ns, 2115 ps at 52 ns, 2066 ps at 57 ns). The wider
sources put 293 um\ :sup:`2` of gate on vbp and 103 um\ :sup:`2` on vbn against 65 and
33 um\ :sup:`2` in the first cut, and the unchanged bias charges them, so it no longer
settles within the 36 ns after reset that the loop bench allows (the first cut takes 23 to
35 ns, DR-14).

A transient of the bias alone with the dco stopped (en low, bias_en rising at 1 ns, 50 ps
step, typ, schematic netlists with the new loads) confirms it. vbn came within 2 % of its
final value 27 ns after bias_en with the first-cut sources and 98 ns after it with the
sources of commit 3334704. fine2's sources back at 6/3 um gave 58 ns, because fine1's ramp
sources carry most of the area. A bias with four times the replica and diode widths gave
25 ns, but the bias and the stopped dco then draw 306 uA (0.37 mW) against 100 uA, over
the bias's 0.2 mW.

The plan's 0.85 ns at typ and 700 MHz at slow were not reached either. A ramp whose 20-80 %
time is 1.5 times the ca_ramp to cb_ramp spacing spends about one whole ramp a period before
the buffers trip (the rising edge up to the trip point and the falling edge down to it),
about 2.5 times the spacing or 400 ps at typ, whatever the trip point. Cell 0 takes another
225 ps, which leaves about 230 ps of the 0.85 ns for the eight remaining gate delays. The
mixing nodes are loaded mostly by their own 16 drains: fine1 buffers from 2 to 9 times the
first-cut width left the bank at 120 to 160 ps, and fine2's mixing node stayed at 51 to
58 ps (a slew of about 3.2 times its spacing, over DR-8's 3) for buffers 3 to 5 times the
first-cut width.

fine2's sources stayed 0.26 um long. On an earlier candidate of this attempt, 1 um sources
of the same width moved fine2's slew ratio only from 3.02 to 3.38 at typ, because the input
devices set most of fine2's current, while they put about four times the gate area on vbn
and vbp, which the loop run above shows to be the scarce quantity.

The next attempt should keep the gate area on vbn and vbp near the first cut's, for
example with ramp sources that reach their current at a shorter length or a higher
overdrive, or sources that serve a whole bank rather than one buffer each, or give the bias
a start-up boost that its 0.2 mW allows. It should put fewer drains on each
mixing node, shorten the coarse step so that the ramps and their spacing shrink together,
remove an inversion from the fine path, and give outbuf and the divider their own driver
so that dco_out carries only the ring. It must pass ``make loop`` before the mismatch runs.
