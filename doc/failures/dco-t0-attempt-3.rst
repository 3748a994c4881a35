DCO resized for routed wire loads, attempt 3
============================================

Attempts 1 and 2 (:doc:`dco-t0-attempt-1`, :doc:`dco-t0-attempt-2`) kept a starved ramp
driver between coarse cell 0 and fine1's banks. Attempt 3 takes the ramp out of a stage of
its own, with the same wire loads (0.2 fF/um on every DCO-side net, 0.3 fF/um on the mixing
nodes and drain straps, the bias rail counted once) and attempt 2's clock driver on dco_out.
It reaches 0.945 ns for band 0 at code 0 at typ and 744 MHz at slow, against 0.85 ns and
700 MHz, and keeps every row that the product meets today at three corners without
mismatch.

Design
------

Cell 0 and the span cell are a new sheet, ``ramp_cell``: a coarse cell with a second MUX on
the same inputs, starved from vbp and vbn. In cell 0 the starved MUX drives ca, which is now
the ramp that fine1's 16 buffers of each bank see, and the fast MUX (half a ladder cell's
width) drives ca_fast. The span cell takes ca_fast, and its starved MUX gives cb. ca and cb
thus have the same source, load and shape, and their spacing is the fast MUX and the span
NAND, which track the ladder's t_c. A span cell fed from ca itself, as before, would add a
whole ramp to the spacing (about 2.5 t_c), and one fed from cell 0's NAND output would be
wrong in every band above 0, where ca comes from the return path.

The freed inversion goes to fine2's restoring inverter, which drives the ring node. fine2's
buffers are starved again (tbuf_fast), so each enabled buffer adds a fixed current. The
ring is a NAND, a starved MUX, a fine1 bank, a fine2 bank and the restoring inverter, five
inversions in band 0.

.. list-table::
   :header-rows: 1

   * - Part
     - Attempt 2 (commit 5386812)
     - Attempt 3 (commit 72dc90d)
   * - cell 0 and span cell
     - coarse cells twice the first cut
     - ramp_cell: the same NAND, a fast MUX at the first cut's width, a starved MUX
       (sources 40/8 um at 0.4 um, selects 24/12 um, switches 8/4 um)
   * - span trim loads
     - 3 x 5.5/4.1 um
     - 1 x 2/1.5 um
   * - fine1 ramp drivers
     - sources 48/10 um (0.5 um long), inputs 4/2 um
     - removed
   * - fine1 buffers
     - 2.4/1.2 um in two fingers
     - 2.4/1.0 um in two fingers
   * - fine2 buffers
     - fine1's buffer, no sources
     - tbuf_fast: sources 12/6 um at 0.13 um, inputs and enables 2.4/1.2 um
   * - fine2 output
     - mixing node is the ring node
     - restoring inverter 4/2 um in two fingers on the ring node
   * - gate on vbp and vbn
     - 48 and 10 um\ :sup:`2`
     - 57 and 19 um\ :sup:`2`

Short deck
----------

Candidates ran in a short deck on the dco bench's own control (bands 0 and 1 at codes 0
and 63 and 17 codes between in band 0, no mismatch, 10 ps step) with netlists written for
the search from the sheets' structure. Halving the step moved T0 of the chosen candidate
from 945.4 to 944.8 ps. S is the band 0 to band 1 step, the split is half a period of band
0 at code 0 from a rising ring node (cell 0 to ca, ca to p1a, p1a to fine2's mixing node,
restoring inverter), and the bias time is vbn within 2 % after bias_en with the ring
stopped.

.. list-table::
   :header-rows: 1

   * - Candidate
     - T0, ps
     - S, ps
     - slew ratio fine1 / fine2
     - split, ps
     - vbp / vbn, um\ :sup:`2`
   * - d3: ramp switches 12/6 um, selects 16/8 um
     - 937
     - 238
     - 1.24 / 4.64
     - 181, 137, 96, 57
     - 114 / 39
   * - d2: d3 with switches 6/3 um
     - 1007
     - 225
     - 1.72 / 4.70
     - not taken
     - 114 / 39
   * - g1: fine1 output inverters, fine2 drives the ring node
     - 977
     - 237
     - 1.25 / 4.75
     - 203, 125 + 63, 103
     - 114 / 39
   * - k5: fast MUX halved, fine2 sources 24/12 um
     - 877
     - 211
     - 1.13 / 3.72
     - 160, 142, 87, 53
     - 114 / 39
   * - n0: ramp sources 48/10 um, fine2 sources 24/12 um
     - 914
     - 210
     - 1.51 / 4.09
     - 161, 143, 88, 53
     - 98 / 35
   * - p0: n0 with fine2 sources 12/6 um
     - 920
     - 210
     - 1.51 / 4.66
     - 163, 136, 92, 55
     - 73 / 22
   * - q3: commit 72dc90d
     - 945
     - 203
     - 1.49 / 4.49
     - 159, 150, 92, 54
     - 57 / 19

The ramp switches set much of the ramp current: in d2 the ramp took 231 ps against 183 ps
in d3 with the same sources, because vbp sits near 0.25 V and the starved PMOS leaves
saturation early. Wider switches load return_1 and fout0, which lengthened band 0's local
step to 238 ps until the fast MUX was halved (k5). The bias with n0's 98 um\ :sup:`2` on
vbp settled in 38.4 ns at typ and p0's 73 um\ :sup:`2` in 27.7 ns at typ and 42.4 ns at
slow, against 16.8 ns at typ for attempt 2. Commit 72dc90d settles in 23.0 ns at typ and
35.5 ns at slow (the first cut took 27.1 ns at typ).

Sign-off bench
--------------

``SIGNOFF_CORNER=CORNER nice -n 5 build/venv/bin/python -m cauvet.dco_bench`` on the
schematic of commit 72dc90d, the three corners at once, without mismatch:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - t0_ps
     - 945.4
     - 1343.4
     - 683.2
   * - f_max_mhz, f_min_mhz
     - 1057.7, 244.9
     - 744.4, 175.1
     - 1463.6, 334.1
   * - coarse_step_ps (mean over the bands)
     - 190.5
     - 265.1
     - 140.2
   * - band_overlap_min_codes, fine_span_min_steps
     - 16, 1.354
     - 17, 1.377
     - 17, 1.351
   * - fine_reversals (swept band)
     - 0 (band 5)
     - 0 (band 2)
     - 0 (band 9)
   * - fine_step_mean_max_ps, fine_step_ratio_max
     - 4.59, 1.67
     - 6.47, 1.59
     - 3.38, 1.51
   * - duty_min_pct to duty_max_pct
     - 48.6 to 49.5
     - 47.5 to 48.7
     - 48.8 to 49.6
   * - slew_ratio_fine1, slew_ratio_fine2
     - 1.37, 4.32
     - 1.40, 4.28
     - 1.43, 4.46
   * - slew_ratio_fine1_out
     - 0.69
     - 0.70
     - 0.72
   * - cpu_s
     - 364
     - 386
     - 346

The product today runs the bench at typ in 401 CPU s, so the bench is not slower.
fine_reversals is 0 at every corner, where attempt 2 reversed at fast.

``nice -n 5 signoff sim signoff/cauvet.toml dco --corner typ -j 1`` on commit 72dc90d (5
mismatch samples, 406 to 440 CPU s a sample) met range_low, range_high, band_overlap,
fine_span (1.318 to 1.394), fine_step_mean (4.48 to 4.57 ps) and the duty rows with their
stretch limits (48.2 to 50.0 %). fine_monotonic and fine_step_ratio, which the product
already misses with mismatch, were missed too. Sample 2 reversed once, by 0.44 ps at code 7
to 8 of band 5, and three samples had a largest step over twice the mean (2.05, 2.13 and
2.17). The largest steps lie where fine1 moves in the middle of the span (codes 39 to 40,
47 to 48 and 55 to 56, 9.1 to 9.6 ps against a mean of 4.4 ps). slew_ratio_fine2 spread
from 3.89 to 4.81. The mismatch samples were not run at slow or fast.

``make loop`` at typ on commit 72dc90d locked. The quiet run put the loop deck's period at
the preset (band 4, code 62.3) at 2002.1 ps against the bare DCO's 1998.5 ps, 0.7 fine
steps apart, so the bias had settled. The settling run locked with a worst error of 12.4
ps over its last cycles, a drift of 1.0 ps and a phase error of 4.2 ps, and the ten-cycle
transistor run counted 5 edges in every interval and corrected with the right sign (-0.111
codes a TDC step), ending at -18.7 ps. It printed power_mw = 1.52 and took 1,767 CPU s. The
loop was not run at slow or fast.

In the product
--------------

The attempt was merged with the loop repairs (commit 5496d0c) and run by ``.ci/run`` in a
clean clone. Every dco row that the product meets held over the 14 mismatch runs that
finished, and the rerun of slow sample 4 on the lengthened record held them too (range 175 to 336 MHz and 741 to 1475 MHz, overlap 16 to 18 codes, span 1.316 to
1.416, duty 47.0 to 50.1 %). Sample 2 reversed once at each corner, and the largest step
went over twice the mean in 4 runs (at most 2.17). Slow sample 4 stopped on the record's
end: outbuf lags dco_out by about 0.3 ns at slow with mismatch, and the bench's last wait
of 0.3 ns cut off the clk_out edge that closes the last code's duty window, which the
slower old ring had kept out of 400 to 600 MHz. The wait is now 1 ns. The loop bench
locked at typ, slow and fast, with the preset in bands 5, 2 and 9 near codes 22, 20 and
17, because the preset now takes the neighbouring band when the target lies in a band's
outer quarter (band 4, code 62.3 before).

The block benches ``make bench-bias`` and ``make bench-coarse`` at typ ran on the new ports
(bias start 19.8 ns, ladder steps 188.5 to 210.8 ps). The fine and fine_codes decks were
only given the new ports and were not run. They drive fine1's ca and ca_fast from one sharp
source, which no longer matches the ramp that cell 0 now gives.

The attempt holds every row that the product meets, at three corners without mismatch and
at typ with mismatch, and the loop locks at typ, so it goes into the product. It misses
the plan's T0 and both slew windows.

What limited it
---------------

The ramp costs its rise to the banks' trip point in every half period, and the window's
1.5 times the ca to cb spacing (about 133 ps at typ) puts that near 110 ps after the
switch turns on. The banks then take about 150 ps, because p1a carries 16 drains, fine2's
16 inputs and 12 fF of wire and its input is the slow ramp, and fine2 and the restoring
inverter take another 146 ps. Half a period comes to 470 ps at typ against 425 ps.

The bench's fine1 ratio (1.37 to 1.43) is lower than the short deck's 1.49, because the
bench averages over every band's ends. Slower ramps raise it and T0 with it (d2), and the
ramp sources cannot grow without more gate on vbp.

fine2's mixing node follows its input. p1a slews in about 0.7 times the ramp spacing (98
ps at typ), and the mixing node then takes 69 ps against fine2's end spacing of 16 ps.
Twice the source and input widths (n0) brought the ratio only to 4.1 and put 98
um\ :sup:`2` on vbp. Spending the freed inversion on fine1's output inverters instead (g1)
sharpened p1a to 52 ps, but the ring node then became fine2's mixing node and slewed in 81
ps. Within each group of eight codes fine2's steps stay near 4.3 ps at typ while fine1's
steps grow from 32 to 38 ps toward the middle of the span, so the first step at which fine1
moves (code 7 to 8) is the smallest, 3.5 ps at typ and 2.0 ps at fast in the short deck.

Earlier figures
---------------

The sign-off's dco bench sweeps the band nearest 500 MHz through the code retiming, one
period a code. In the sign-off run of ea6f262 (schematic) it ran at a 10 ps step, 6.5 ps
at fast. Band 0 at code 0 read 1,351.6 to 1,369.4 ps at slow over the mismatch runs, read
after the bias had settled, and fine_step_ratio_max went over 2 in typ samples 1 and 5
(2.032 and 2.011) and in fast sample 1 (2.036). Without mismatch at typ, slow and fast the
slew over spacing was 1.37 to 1.42 for fine1's ramps (ca and cb) and 4.20 to 4.48 for
fine2's mixing node.

Earlier sign-off runs gave these fine figures.

.. list-table::
   :header-rows: 1

   * - Sign-off run
     - fine_reversals
     - fine_step_ratio_max
   * - d65b9ad
     - 0 to 2
     - 1.45 to 2.23, over 2 in 8 of 15 runs
   * - ec2eb71, with the code retiming
     - 0 to 2, two at slow sample 2 and one at typ sample 2
     - 1.43 to 2.22, over 2 in 6 of 15 runs
   * - 5496d0c
     - one in mismatch sample 2 at each of typ, slow and fast
     - 1.45 to 2.17, over 2 in 4 of 15 runs

In the sign-off run of 5496d0c sample 2 at typ reversed by 0.44 ps at code 7 to 8 of band
5, the first step at which fine1 moves. The DCO before attempt 3 had up to 3 reversals at
slow with mismatch (3 of 15 runs) and gave a step ratio of 2.77 at typ with mismatch. The
first period after a change that enables fine1 units reads about 1 ps above the settled
period (:doc:`fine-change-transient`).

The full-scope deck, which is not in the sign-off (:doc:`dco-scope-attempt-2`), found no
reversal without mismatch in bands 0, 1, 4 and 15 at typ and in bands 0, 1 and 15 at slow
(commit 7c41ce8), nor with slow mismatch samples 1 and 2 (commit cc08511). Over bands 0,
1 and 15 and the lock band it gave a step ratio of 1.569 at typ and 1.583 at slow without
mismatch, both at band 15 code 48 (commit 7c41ce8), and 2.888 with slow mismatch sample 2
at band 15 code 40, where fine1 moves (commit cc08511).

Attempts 1 and 2 reached a slew over spacing of 1.5 to 1.7 for fine1 and 3.1 to 3.8 for
fine2, and gave 1.08 to 1.10 ns and 0.96 ns for band 0 at code 0. Both were reverted.

Without mismatch band 0 at code 0 read 0.960 ns at typ and 734.1 MHz at slow in the dco
bench on bf96add, and 0.959 ns and 734.5 MHz on f58f563 (:doc:`dco-start-settling`). In
the first period after the start, where the bench read it before, it was 0.953 ns and
739.2 MHz with the code retiming's tap on p1a and p1b and 0.945 ns and 744 MHz without it
(``dco_bench --margins`` on 7e2500c and 2f02b73).
