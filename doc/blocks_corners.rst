Block benches and corner crossings
==================================

Each block has one bench deck under ``bench/`` that holds no corner of its own. The deck
includes ``cauvet_header.spice``, which the bench script writes into the run folder from
``cauvet.spice.header_lines()`` (or signoff's header when ``SIGNOFF_HEADER`` is set), the
kit's standard cells and the leaf netlists. Thresholds and sources follow the ``vdd``
parameter of that header. Every deck prints its figures as ``name = number``, and the
script fails when ngspice reports an error, when a ``.meas`` fails or when a figure is
missing or not finite.

.. list-table::
   :header-rows: 1

   * - Target
     - Deck or script
     - What it runs
   * - ``make bench-coarse CORNER=c``
     - ``bench/coarse_tb_ring.sp``
     - the ladder closed by a three-inverter stand-in, period of every band
   * - ``make bench-fine CORNER=c``
     - ``bench/fine_tb_weights.sp``
     - fine1 and fine2 over their 9 weights, edge spacing and slew over spacing
   * - ``make bench-fine-codes CORNER=c``
     - ``bench/fine_tb_codes.sp``
     - delay from ca to dco_out over the 64 fine codes
   * - ``make bench-bias CORNER=c``
     - ``bench/bias_tb.sp``
     - start-up, operating point and off state, loaded by fine1 and fine2
   * - ``make bench-outbuf CORNER=c``
     - ``bench/outbuf_tb.sp``
     - duty cycle, delay and power into the 200 fF clock root at 400, 500 and 600 MHz
   * - ``make bench-divider CORNER=c``
     - ``cauvet/divider_bench.py`` on ``bench/divider_tb.sp``
     - counts at 900 MHz and the highest counting clock
   * - ``make bench-tdc CORNER=c``
     - ``cauvet/tdc_bench.py`` on ``bench/tdc_tb.sp``
     - the PFD driving the TDC over a delay sweep
   * - ``make bench-band-change CORNER=c``
     - ``cauvet/band_change_bench.py``
     - a band change on the analog macro with bias_en held high

The corner c is one of typ, slow and fast (the sign-off corners) or one of the four
crossings below, and defaults to typ.

Divider
-------

The divider is clocked by the product's own output stage, with no copy of product devices
in the deck. The product ``fine2`` subcircuit, with its code held at 4, takes p1a and p1b
from two pulse sources that stand for fine1's outputs, and vbn and vbp from the product
``bias`` with bias_en high, each rail loaded with 16 fF (40 um in the dco and 40 um to the
bias). Each source ramps from rail to rail in the 0-100 % time of fine1's 20-80 % edge on
p1a, and p1b follows p1a by fine1's delay from p1a to p1b, both read on the dco bench's deck
at the corner (table below). Above the clock at which that ramp fills a quarter period
(1230 MHz at typ, 880 MHz at slow and 1640 MHz at fast) the ramps are cut to a quarter
period, so there the sources are faster than fine1 and stand for a fine1 that the ring
does not have. fine2's ring output carries the 6 fF wire back to the ladder and the input
of the product ``ramp_cell`` as coarse cell 0 in band 0, whose own outputs carry their
wires only. dco_out carries the macro's 8 fF wire, outbuf into the 200 fF clock root, and
the divider. fb drives the PFD (ref low) through 6 fF of wire and dith_clk a kit buffer
through 10 fF, the macro's 30 and 50 um at 0.2 fF/um. rst_n comes from a kit buffer
behind 500 ohm.

.. list-table::
   :header-rows: 1

   * - Corner
     - p1a 20-80 % rise, fall
     - Source ramp, 0-100 %
     - p1a to p1b, rise, fall
     - Source delay
   * - typ (band 5)
     - 123.4, 120.3 ps
     - 203 ps
     - 23.9, 18.1 ps
     - 21.0 ps
   * - slow (band 2)
     - 173.0, 169.0 ps
     - 285 ps
     - 34.3, 25.2 ps
     - 29.8 ps
   * - fast (band 9)
     - 91.7, 91.3 ps
     - 152 ps
     - 17.6, 12.7 ps
     - 15.2 ps
   * - fast_hot (band 5)
     - 126.9, 128.6 ps
     - 213 ps
     - 22.6, 14.2 ps
     - 18.4 ps
   * - fast_wcs (band 5)
     - 91.6, 91.3 ps
     - 152 ps
     - 17.6, 12.7 ps
     - 15.2 ps
   * - slow_bcs (band 5)
     - 172.9, 168.4 ps
     - 284 ps
     - 34.1, 24.7 ps
     - 29.4 ps

The edges were read at code 36 of the band nearest 500 MHz (band 5 at the crossings), held
15 ns after en rose, over the next 3 ns, on the dco bench's deck of commit f58f563
(schematic, no mismatch, ``cauvet.dco_bench.Control`` with p1a and p1b saved). They are
``FINE1_EDGES`` in ``cauvet/divider_bench.py`` (the crossings since commit 4133de4), and
the bench fails at a corner that has none. At slow_cold the deck finds no operating point
when it starts at code 36, so there it starts at code 0 and moves to code 36 after 15 ns
(commit 951ddd2, :doc:`failures/dco-deck-slow-cold`).

Each run releases rst_n at one of eight phases: its source rises k/8 of a clock period
(k = 0 to 7) after the source edge of the third clock rise. A run lasts 4 N + 3 clock
periods after that edge. The divider counts right when every interval between fb rises
holds exactly N clock rises, every dith_clk interval two, the first fb rise comes within
N + 1 clock rises of the release, at least four fb rises come, and the count of rising
edges of fb and dith_clk is the same at 30, 50 and 70 % of the supply (no runt). dco_out
follows the clock when, after its first period, every half period between its mid-level
crossings reaches within 10 % of its rail and it rises as often as p1a, give or take one.
A clock at which dco_out does not follow fails on fine2, whatever the divider counts, and
one at which it follows and the divider miscounts fails on the divider, so the bench
names the part that sets the limit. The count at 900 MHz is checked at N = 4, 5 and 6 and
every phase (24 runs). The highest counting clock is then found by bisection between 900
and 2500 MHz with a fixed count of five halvings (50 MHz), each point again at every ratio
and phase. The maximum step is 10 ps, or a fiftieth of the clock period above 2 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - 900 MHz, N = 4, 5, 6, 8 phases
     - First fb rise after release at 900 MHz
     - Highest counting clock
     - dco_out's smallest swing
     - CPU time
   * - typ
     - counts right
     - 1st clock rise, 2nd at one phase
     - at least 2500 MHz, the top of the search
     - 102.7 %
     - 987 s
   * - slow
     - counts right
     - 1st clock rise at every phase
     - 1800 MHz (N = 6 miscounts at 1850 MHz)
     - 102.6 %
     - 1,954 s
   * - fast
     - counts right
     - 1st clock rise at every phase
     - 2400 MHz (a runt with N = 6 at 2450 MHz)
     - 102.3 %
     - 2,185 s

These come from ``make bench-divider CORNER=typ``, ``slow`` and ``fast`` on the schematic
(commit f58f563, ``python -m cauvet.divider_bench``, with up to eight other runs sharing
the machine). The swing is the smallest over all runs at every clock tried, and lies
above 100 % because dco_out overshoots the rails. dco_out followed the clock at every
clock tried at every corner, up to 2500 MHz, so the divider sets every limit found
(``fail_fine2 = 0``). At slow the first failure, at 1850 MHz, is N = 6 with an interval of
8 clock rises between two fb rises, a miscount of the running divider. At fast the first
failure, at 2450 MHz, is a runt on fb or dith_clk with N = 6 at one release phase, every
interval being right, and at 2500 MHz N = 4 at release phase 3 gives its first fb at the
fifth clock rise and a first dith_clk interval of one clock rise. At 900 MHz at typ the
release at phase 2 falls nearest a rise of dco_out, and its first fb rise comes at the
second clock rise, which the count allows (:doc:`failures/divider-reset-release`).

Half the maximum step (``--corner C --at F1 --at F2 --step-scale 0.5``) gives the same
bracket and the same miscount at slow (1800 and 1850 MHz). At fast it counts right at
2450 MHz and fails at 2500 MHz in the same way as above, so the figure moves from 2400 to
2450 MHz. Both moves are under a tenth of the margin over 900 MHz (900 MHz at slow,
1500 MHz at fast).

The deck before this one (commit b873645) drove a copy of fine2's old restoring inverter
from a source on the mixing node, with coarse cell 0 and 4 fF of wire on dco_out, and gave
2450 MHz at typ, 1700 MHz at slow and at least 2500 MHz at fast in 870, 449 and 303 CPU s,
and with the divider at 0.1 fF/um (commit a0ee01a) 2450, 2050 and at least 2500 MHz.
The present deck drives dco_out from fine2's own clock driver, behind its tap inverter,
with coarse cell 0 on the ring node. The figure is the model bench's divider_speed row,
which waits for that bench (``signoff/pending``).

Band change
-----------

``cauvet/band_change_bench.py`` runs the macro ``cauvet_analog`` as wired in
``spice/cauvet_analog.spice``, with the PFD and the TDC in place (ref held low and clr
high, so they stay still) and every input, code lines included, driven through 500 ohm
and a kit buffer (sg13g2_buf_2) with 2 fF of wire. fb, dith_clk and the TDC's outputs
drive kit buffers, and clk_out the 200 fF clock root. bias_en rises once at 0.5 ns. en
rises at 40 ns in band 6, drops at 60 ns, and the band moves to 15 2 ns later. en rises
again 5 ns after it dropped and runs band 15 for 60 ns, then drops for a single-band move
to 14 and runs it for 60 ns. The fine code is 32 throughout, and bias_en stays high.

The settled period is the mean of the last three periods of each run. The settling time
is the time from en's rise at the macro's pin to the end of the first period from which
every period lies within 1 % of the settled one. The excursion of vbn and vbp is their
largest distance, from just before en drops to the end of the next run, from their value
at that instant. Their ripple over the 10 ns before en drops, with the ring running, is
given beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - band 6 from rest: period, first period, settling time
     - 2242.9 ps, 2180.4 ps, 6.63 ns
     - 3145.7 ps, 3062.0 ps, 9.32 ns
   * - 6 to 15: period, first period, settling time
     - 3944.5 ps, 3944.4 ps, 7.98 ns
     - 5514.1 ps, 5514.1 ps, 11.16 ns
   * - 6 to 15: vbn, vbp excursion (ripple before)
     - 22.7 mV (23.8), 34.1 mV (31.7)
     - 29.4 mV (27.4), 31.7 mV (31.7)
   * - 15 to 14: period, first period, settling time
     - 3754.1 ps, 3754.0 ps, 7.60 ns
     - 5249.1 ps, 5248.8 ps, 10.63 ns
   * - 15 to 14: vbn, vbp excursion (ripple before)
     - 28.8 mV (28.0), 31.0 mV (30.4)
     - 25.6 mV (24.5), 30.2 mV (29.5)
   * - CPU time
     - 1,273 s
     - 1,220 s

These come from ``make bench-band-change CORNER=typ`` and ``slow`` on commit 8e14f91
(schematic, with the code retiming and the present DCO; the deck is that of commit
65e4b4e). After a band change the first whole period lies within 0.01 % of the settled
one, so the settling time is two periods of the new band, the first of them from en's
rise to the ring's first rising edge. vbn and vbp move at most 2.4 mV beyond their
ripple with the ring running. The first start from rest is different: band 6's first
period is 2.8 % short at typ and 2.7 % at slow, and the ring settles within 1 % by its
third period (:doc:`failures/dco-start-settling`), because vbn and vbp move to the
running ring's level after the first start. The band search logic that makes such moves
in a running loop is not built yet.

On the DCO before the present one (deck of commit a0ee01a, script of commit a27b3eb) the
same runs gave periods of 2434.6, 4256.4 and 4052.8 ps at typ and 3433.5, 5976.2 and
5692.0 ps at slow, every first whole period within 1 % of the settled one, and vbn and vbp
at most 2.6 mV beyond their ripple.

Corner crossings
----------------

``make crossings`` (``cauvet/crossings.py``) runs each block's shortest bench once at the
crossings of the specification's ranges of process, supply and temperature, and of the
passives against the transistors. It prints every step as it starts, the figures as
``corner.block.name = number``, and a list of failures at the end.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - slow_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - fast_hot
     - ff
     - 1.14 V
     - 125 C
     - bcs
   * - fast_wcs
     - ff
     - 1.26 V
     - -40 C
     - wcs
   * - slow_bcs
     - ss
     - 1.14 V
     - 125 C
     - bcs

The blocks are the coarse ring, the fine weights deck, the bias, outbuf, the divider at
900 MHz (N = 4, 5 and 6 at eight release phases), and the PFD driving the TDC over 25
delays from -120 to +120 ps in 10 ps steps, which still gives tau, the zero bin and the
PFD's pulse timing. The script flags outbuf's duty outside 45 to 55 %, a divider that
miscounts at 900 MHz, and a TDC with tau over 25 ps, no zero bin, a sign error or a
reversal.

The crossings were run on the schematic. ``make crossings`` on commit fe3594b ran
slow_cold whole, the fine weights deck there with the deck of commit a0ee01a. Its TDC
sweep was stopped after 31 CPU minutes, and the run was then stopped, so that the other
three crossings could run in two parts side by side on the same commit:
``python -m cauvet.crossings --corner fast_hot --corner fast_wcs --corner slow_bcs``
with ``--block coarse --block fine --block bias --block outbuf --block divider`` in one
part and ``--block tdc`` in the other.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot
     - fast_wcs
     - slow_bcs
   * - coarse: band 0, band 15 period (ps)
     - 581, 4650
     - 391, 3224
     - 309, 2527
     - 599, 4826
   * - coarse: step (ps)
     - 269.9 to 273.0
     - 187.9 to 190.8
     - 147.1 to 148.8
     - 280.0 to 284.2
   * - coarse: duty (%)
     - 50.2 to 52.5
     - 50.2 to 52.6
     - 50.2 to 52.2
     - 50.2 to 52.3
   * - fine: fine1 and fine2 spacing (ps)
     - 196.1, 25.5
     - 136.3, 18.0
     - 107.7, 14.5
     - 202.2, 26.1
   * - fine: slew over spacing, fine1 ramp and fine2 mix
     - 1.35, 5.05 (see below)
     - 2.33, 6.32
     - 1.81, 5.43
     - 1.88, 5.91
   * - fine: fine1 weight step (ps)
     - 17.1 to 24.8
     - 12.2 to 17.7
     - 10.1 to 14.1
     - 18.9 to 25.0
   * - fine: fine2 weight step (ps)
     - 2.12 to 3.71
     - 1.84 to 2.55
     - 1.36 to 2.11
     - 2.37 to 3.62
   * - bias: vbn, vbp (V)
     - 0.678, 0.219
     - 0.621, 0.281
     - 0.670, 0.270
     - 0.663, 0.255
   * - bias: start to 95 % of vbn (ns), power (uW)
     - 23.4, 58.1
     - 30.1, 55.0
     - 16.5, 111.2
     - 35.6, 41.3
   * - bias: off current (nA)
     - 56.8
     - 29.8
     - 74.1
     - 77.9
   * - outbuf: duty at 400 to 600 MHz (%)
     - 50.07 to 50.11
     - 49.86 to 49.91
     - 50.03 to 50.04
     - 49.91 to 49.94
   * - outbuf: delay rise, fall (ps), power at 600 MHz (uW)
     - 276, 270, 252
     - 190, 186, 259
     - 149, 147, 314
     - 288, 281, 252
   * - divider at 900 MHz, N = 4, 5, 6, 8 phases
     - counts right, first fb on clock rise 1
     - counts right, first fb on clock rise 1
     - counts right, first fb on clock rise 1
     - counts right, first fb on clock rise 1
   * - tdc: tau (ps)
     - 27.9 (KLU, see below)
     - 16.1
     - 13.1
     - 26.9
   * - tdc: zero bin (ps)
     - -35 to 35 (KLU)
     - none
     - none
     - -25 to 25
   * - tdc: sign errors, reversals
     - 1, 0 (KLU)
     - 0, 0
     - 0, 0
     - 0, 0
   * - pfd: ref to up, up width, reset delay (ps)
     - 115, 529, 529 (KLU)
     - 82, 334, 334
     - 64, 270, 270
     - 120, 525, 525
   * - CPU time of the six benches (s)
     - 330 and 1,876 for the stopped TDC sweep
     - 680
     - 721
     - 711

Every block except the TDC works at every crossing, and no other block misses a row or
budget that these benches show. The coarse ring here is closed by a stand-in inverter chain, so its periods
are the ladder's, not the DCO's. outbuf's duty stays within 49.8 to 50.2 % and the
divider counts right at 900 MHz at every release phase. The divider's row comes from the
deck with the copy of fine2's old inverter. The present divider deck, clocked by the
product's fine2, was run at slow_cold on commit aff755e (``python -m cauvet.crossings
--corner slow_cold --block divider``, 393 CPU s), with fine1's edges read from a start at
code 0 (:doc:`failures/dco-deck-slow-cold`): it counts right at 900 MHz at N = 4, 5 and 6
and every release phase, the first fb on clock rise 1, with dco_out swinging 104.4 % of
the supply. It was not run at the other three crossings.

The fine weights deck at slow_cold first gave fine2's mixing node a slew of -34 times the
spacing. The deck started both edges of each slew at a fixed time, which at slow_cold fell
in the middle of an edge, so the start and the end came from edges a period apart. The
deck now times each slew from its own start (commit fe3594b). Run again on that commit,
slow_cold gives 5.05, and typ gives the same figures as before within 0.01 %.

The TDC reads no zero bin at fast_hot and fast_wcs: a count of one lies on both sides of
zero, as at the fast sign-off corner, because the stop path's first inverter that sets
the bin does not track the chain over corners. At slow_cold the PFD and TDC sweep did not
finish. ngspice advanced about 0.7 ns of simulated time a CPU minute, against about
30 ns at typ, and had reached 21 ns of the 153 ns run when it was stopped after 31 CPU
minutes. fast_wcs, also at -40 C, ran in 391 s. The cause was the Sparse solver
(:doc:`failures/crossing-tdc`). The tdc deck has used KLU since commit b969c1e, and
``python -m cauvet.crossings --corner slow_cold --block tdc`` on commit ad44777 ran the
sweep in 332 CPU s. It gives tau 27.9 ps, over the plan's 25 ps, and a zero bin from
-35 to +35 ps. The count moves in pairs (2 from 40 ps and 4 from 90 ps of either sign), so the two
halves of the TDC cross their thresholds together and the chain resolves about 50 ps.
The point at +30 ps reads zero with the sign low, and the script counts it as the one
sign error because it lies beyond one tau.

At slow_bcs (ss, 1.14 V, 125 C, resistors and capacitors at bcs) tau is 26.9 ps, over
the plan's 25 ps, and the zero bin is 50 ps wide, as the slow sign-off corner's bin
(``signoff/pending``, tdc-zero-bin). The three TDC cases stand in ``signoff/pending``.

The DCO at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~

The coarse and fine block decks above close the ladder with a stand-in and drive fine1
from a stand-in ramp, so they no longer show the ring of :doc:`failures/dco-t0-attempt-3`.
The dco bench, which runs the whole ring with bias, outbuf and the divider as load, was
therefore run once at each crossing on commit 5ce09ab
(``SIGNOFF_CORNER=c build/venv/bin/python -m cauvet.dco_bench``, schematic, no mismatch,
two runs at a time). It sweeps codes 0 and 63 of every band and the 64 codes of the band
nearest 500 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot
     - fast_wcs
     - slow_bcs
   * - f_min_mhz (band 15, code 63)
     - 183.1
     - 260.3
     - 334.1
     - 175.1
   * - f_max_mhz (band 0, code 0)
     - 770.6
     - 1,146.9
     - 1,463.6
     - 744.4
   * - band_overlap_min_codes
     - 16
     - 17
     - 17
     - 17
   * - fine_span_min_steps
     - 1.356
     - 1.350
     - 1.351
     - 1.377
   * - swept band, fine_reversals
     - 2, 0
     - 5, 0
     - 9, 0
     - 2, 0
   * - fine_step_mean_max_ps
     - 6.03
     - 4.43
     - 3.38
     - 6.47
   * - fine_step_ratio_max
     - 1.77
     - 1.50
     - 1.51
     - 1.59
   * - duty (%)
     - 47.98 to 48.89
     - 48.05 to 49.17
     - 48.77 to 49.64
     - 47.49 to 48.70
   * - slew over spacing, fine1 ramps and fine2
     - 1.10, 4.53
     - 1.75, 4.62
     - 1.43, 4.46
     - 1.40, 4.28
   * - CPU time
     - 424 s
     - 379 s
     - 348 s
     - 395 s

Every dco row that the sign-off judges holds at every crossing without mismatch: the
range covers 400 to 600 MHz with 144 MHz to spare at slow_bcs, the bands overlap, the
swept band is monotonic with its largest step under twice the mean, and the duty cycle
stays within 45 to 55 %. Mismatch was not run at the crossings. The slew ratios lie
outside the plan's 1.5 to 3 window as at the sign-off corners (``dr8-slew-window``).

The dco bench through the retiming (commit bf96add, schematic, no mismatch) was run again
at slow_cold alone, where
the bench of commit 951ddd2 stopped on its margins deck. It ran whole on a retry with
rshunt and met every dco row (f_min_mhz 182.65, f_max_mhz 762.64, band_overlap_min_codes
16, fine_span_min_steps 1.395, no reversal, fine_step_mean_max_ps 6.10,
fine_step_ratio_max 1.39, duty 47.80 to 48.95 %, 557 CPU s), and ``--margins`` on commit
ea6f262 gave positive margins in the lock bands of N = 4, 5 and 6
(:doc:`failures/dco-deck-slow-cold`). fast_hot, fast_wcs and slow_bcs were not run again.
