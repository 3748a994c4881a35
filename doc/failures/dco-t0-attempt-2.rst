DCO resized for routed wire loads, attempt 2
============================================

Attempt 1 (:doc:`dco-t0-attempt-1`) kept the first cut's fine path and widened its
devices. It reached 1.08 to 1.10 ns for band 0 at code 0 at typ, but its wider sources
put 293 um\ :sup:`2` of gate on vbp, and the loop bench stopped on the bias start. Attempt
2 changed the fine path instead, with the same wire loads (0.2 fF/um on every DCO-side
net, 0.3 fF/um on the mixing nodes and drain straps, the bias rail counted once).

Design
------

Half a period of band 0 at code 0 passed six stages in the first cut: cell 0's NAND and
MUX, fine1's ramp driver, a fine1 bank, fine1's output inverter, a fine2 bank and fine2's
restoring inverter. Attempt 2 removes fine1's output inverters and fine2's restoring
inverter. One inversion fewer would leave the ring with an even count and no oscillation,
so both go. fine1's mixing nodes are p1a and p1b, and fine2's mixing node is the ring node
that drives cell 0. A two-inverter clock driver in fine2 takes the ring node to dco_out,
so the 60 um of wire to outbuf and the divider no longer load the ring. Without it the
ring node's slew was 5.2 times fine2's spacing (candidate s2 below) against 3.5 with it
(s4).

fine2's buffers are fine1's tri-state inverter without sources, so vbn and vbp load only
fine1's four ramp sources. These are 0.5 um long. At 0.26 um a source of attempt 1's
width over length gave far less current (candidate e1: a 235 ps ramp against 152 ps),
as :doc:`fine-source-length` found for fine2. The coarse cell is twice the first cut,
which gives a coarse step of 205 ps with the new links. Its 1.5 times width of attempt 1
gave 218 ps in this fine path.

.. list-table::
   :header-rows: 1

   * - Part
     - First cut
     - Attempt 2 (commit 5386812)
   * - coarse cell
     - NAND 2/1.5/3 um, MUX 5/3/1.5/3 um
     - every ring and select device twice the first cut, in two fingers
   * - span cell loads
     - 3 x 2/1.5 um
     - 3 x 5.5/4.1 um
   * - fine1 ramp drivers
     - sources 20/10 um (1 um long), inputs 3/1.5 um
     - sources 48/10 um (0.5 um long), inputs 4/2 um in two fingers
   * - fine1 and fine2 buffers
     - 0.8/0.4 um; fine2 with 6/3 um sources (0.26 um long)
     - 2.4/1.2 um in two fingers, no sources
   * - fine1 output inverters
     - 4/2 um
     - removed
   * - fine2 output
     - restoring inverter 3/1.5 um
     - clock driver 1.2/0.6 um and 4/2 um off the ring node
   * - gate on vbp and vbn
     - 65 and 33 um\ :sup:`2`
     - 48 and 10 um\ :sup:`2`

Short deck
----------

The candidates were run in a short deck on the dco bench's own control: bands 0 and 1 at
codes 0 and 63, no mismatch, a 10 ps step, the bias enabled from the operating point.
Halving the step moved T0 of candidate y1 by 0.7 ps (953.8 to 953.1 ps). The candidates
other than ``real`` were netlists written for the search from the sheets' structure; the
``real`` rows ran the sheets of the commit through ``make netlists``. The stage split is
half a period from a rising edge of the ring node, each stage to its own mid-level
crossing. The slew ratios are the dco bench's own (band 0, codes 0 and 63).

.. list-table::
   :header-rows: 1

   * - Candidate
     - T0 at typ, ps
     - S, ps
     - vbp / vbn, um\ :sup:`2`
     - slew ratio fine1 / fine2
     - cell 0, ramp, fine1, fine2 (ps)
   * - attempt 1 sizes, first-cut path
     - 1110
     - 208
     - 293 / 103
     - 1.61 / 3.33
     - 103, 152, 115 + 52, 72 + 55
   * - o1: first-cut path, 0.5 um ramp sources, clock driver
     - 1101
     - 207
     - 50 / 12
     - 1.64 / 3.17
     - 107, 163, 140 + 53, 70 + 39
   * - s2: both inverters removed, no clock driver
     - 977
     - 217
     - 160 / 36
     - 1.59 / 5.23
     - 113, 147, 126, 92
   * - s4: s2 with the clock driver
     - 959
     - 219
     - 160 / 36
     - 1.59 / 3.45
     - 120, 134, 152, 83
   * - w4: s4, coarse cell twice the first cut, 80/18 um sources
     - 924
     - 199
     - 80 / 18
     - 1.47 / 4.00
     - 114, 139, 143, 81
   * - real2: commit 5386812
     - 962
     - 206
     - 48 / 10
     - 1.55 / 3.54
     - 114, 150, 152, 79

real2 gave 730 MHz for band 0 at code 0 at slow (1370 ps) and 691 ps at fast, with
fine1's slew ratio at 1.62 and 1.57 and fine2's at 3.57 and 3.63. Its span was 1.33 and
1.28 coarse steps (bands 0 and 1) at typ, 1.32 and 1.26 at slow, 1.35 and 1.29 at fast.

A transient of the bias with the dco stopped (en low, bias_en rising at 1 ns, 50 ps step,
the sheets of the commit) put vbn within 2 % of its final value 16.8 ns after bias_en at
typ and 24.8 ns at slow. The same deck gave 27.1 ns at typ with the first cut's sources
and 98.5 ns with attempt 1's.

Sign-off bench and loop
-----------------------

``signoff sim signoff/cauvet.toml dco --corner typ -j 1`` on commit 5386812 gave no
figure. The bench runs niced, and on the shared machine (load 10 to 13 on 8 cores) the
first sample to run (sample 2) had used about 4 CPU minutes of ngspice when the bench's
40 minute limit stopped it, and the run was then stopped by hand in its next sample. The
dco bench was run instead without mismatch and without nice
(``SIGNOFF_CORNER=CORNER python -m cauvet.dco_bench``) on the sheets of commit 5386812.
The mismatch samples were not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - t0_ps
     - 961.9
     - 1370.4
     - 691.0
   * - f_max_mhz, f_min_mhz
     - 1039.7, 245.5
     - 729.7, 175.4
     - 1447.1, 335.1
   * - coarse_step_ps (mean over the bands)
     - 190.3
     - 265.1
     - 140.0
   * - band_overlap_min_codes, fine_span_min_steps
     - 15, 1.334
     - 14, 1.317
     - 16, 1.352
   * - fine_reversals (swept band)
     - 0 (band 5)
     - 0 (band 2)
     - 1 (band 9, code 7 to 8, -0.24 ps)
   * - fine_step_mean_max_ps, fine_step_ratio_max
     - 4.36, 1.77
     - 6.04, 1.70
     - 3.27, 1.58
   * - duty_min_pct to duty_max_pct
     - 49.2 to 49.6
     - 48.3 to 49.2
     - 49.5 to 49.8
   * - slew_ratio_fine1, slew_ratio_fine2
     - 1.58, 3.64
     - 1.65, 3.66
     - 1.60, 3.71
   * - cpu_s
     - 729
     - 780
     - 679

Every row that is met today is met without mismatch at the three corners, and range_high
at slow clears the plan's 700 MHz. The fine curve is worse than the first cut's. Within
each group of eight codes fine2's steps grow (2.3 to 3.5 ps at fast), so the step at which
fine1 moves falls to -0.24 ps at fast and 0.02 ps at slow (code 7 to 8), and the largest
step is 1.77 times the mean at typ against 1.50 for the first cut. fine2's unstarved
buffers carry a current that keeps rising with their slow inputs, so the mixing node does
not sum fixed weights as the starved first cut did.

``make loop`` at typ on commit 5386812 locked, which attempt 1 did not. Its quiet run put
the loop deck's period at the preset code at 2001.0 ps against the bare DCO's 1995.6 ps,
1.4 fine steps apart, so the bias had settled. The settling run locked with a worst error
of 12.4 ps in its last cycles and a phase error of 6.9 ps, and the ten-cycle transistor
run counted 5 edges in every interval and corrected with the right sign (-0.181 codes a
TDC step), ending at -77.0 ps. It printed power_mw = 1.56 against 1.07 in the sign-off run
of 0615cb1, because the coarse cells are twice as wide. It took 3,835 CPU s on the
loaded machine, against the 30 to 37 CPU minutes that signoff/cauvet.toml notes for the
product. The loop was not run at slow or fast.

The attempt is kept in the history (commits 5386812 and 8a0a5d8) and reverted, because
the fine curve lost its linearity (a reversal at fast without mismatch), fine2's slew
window is still missed, and the mismatch runs that judge the met rows were not made.

What limited it
---------------

Each fine1 stage costs about 1.1 t_c: the ramp's 20-80 % time is held at 1.5 to 1.6 times
the ca to cb spacing of 1.32 t_c, the ramp driver reaches mid-swing about 150 ps after ca
at typ, and the bank's output crosses about 150 ps after its ramp, because its 16 drains
and fine2's 16 inputs load it and its input is slow. Cell 0 takes another 114 ps and fine2
about 80 ps, and half a period comes to 481 ps at typ against the 425 ps that 0.85 ns
allows. A wider coarse cell barely shortens t_c, because the cells load
one another: twice the first cut gave 205 ps and 1.5 times 218 ps.

fine2's slew over spacing stayed at 3.5 to 3.7 at every corner, over the window's 3. Its
inputs are now fine1's mixing nodes, which slew in about 95 ps at typ, while the spacing
at the band ends, where the bench measures it, is fine1's first or last step (13.8 ps
against a mean of 17 ps). A stronger fine2 loads p1a and slows it further, and stronger
fine1 banks load the ramps; neither moved the ratio below 3.4 in the short deck.

Direction for attempt 3
-----------------------

Attempt 3 should take the ramp out of a stage of its own. Cell 0's MUX and the span
cell's MUX can drive the fine1 banks directly as starved ramp stages, which removes the
ramp driver from the ring. The inversion count then allows fine2's restoring stage back,
which sharpens the ring node and the clock driver's input. The end steps of fine1, which
set fine2's slew ratio in the bench, can be evened by a fine1 ramp slew nearer 1.8 times
the spacing (candidate z1 gave fine2 3.48 at a cost of 37 ps in T0). fine2's buffers
should be starved again, so that each enabled buffer adds a fixed current and the fine
curve is linear across fine1's steps. The gate area on vbn and vbp allows it: the ramp
sources take 48 and 10 um\ :sup:`2`, which settle the bias in 25 ns at slow, and the
first cut's fine2 sources would add 25 and 12 um\ :sup:`2`. The dco bench with mismatch
must run before the loop, on cores that are not shared, or its 40 minute limit stops it.
