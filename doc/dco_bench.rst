DCO bench
=========

The dco bench measures the oscillator as it runs in the loop: the bias, the dco level
(coarse, fine1 and fine2 in a ring), outbuf into the 200 fF clock root, and the divider
on dco_out, whose dith_clk output drives a kit buffer as it drives the logic's bridge in
the loop. It runs at every corner and, with mismatch, for every sample.

Code changes
------------

The fine code changes as the loop changes it. Each of the 24 fine lines is driven by a kit
buffer (sg13g2_buf_2) with 20 um of wire, and the buffer's input gets the loop's bridge edge
(30 ps, through 100 ohm) 160 ps after the buffered dith_clk crosses mid-supply, which is the
loop deck's input bridge and co-simulation delay. The transient pauses on dith_clk's rising
edges (``stop when``), finds the crossing between the last two time points, and sets the
buffers' input sources (``alter``) to ramp at that time, so every code holds one dith_clk
period (two DCO periods). One period of dco_out is measured after each change: it begins
at the first edge of dco_out after the last moved line has reached 90 % of its swing, and
the bench fails if it does not end before the next change begins.

The band lines and en change only with the ring stopped, so they are driven through 1 kohm.
A band change drops en after a falling edge of dco_out, lets the edge in flight leave the
ring, changes the lines and raises en again. The bench fails if dco_out moves while the band
changes. The first period after en rises is the one that opens at the first rising edge.

Runs
----

Every run is one ngspice deck at a 10 ps maximum step with KLU.

.. list-table::
   :header-rows: 1

   * - Deck
     - What it runs
     - What it gives
   * - band_ends
     - every band at code 0, then code 63
     - range, span, mean step, the slew ratios, and the lock bands
   * - lock_bands
     - the lock bands of N = 4, 5 and 6 at the codes a loop locked there visits, with the
       interpolators' nodes saved
     - the time from a code change to the next fine1 and fine2 edge
   * - sweep_bandB
     - all 64 codes of band B, for bands 0, 1, 15 and the band of the 500 MHz lock
     - reversals, step ratio, band overlap

Band 0 is swept because its period is the shortest and cell 0's turn path drives fine1
there, band 1 because it has the shortest period on the return path, band 15 for the
longest, and the 500 MHz band because the loop runs there. The lock band of N is the band
whose codes 0 and 63 bracket 10 ns / N, searched as the loop bench's preset searches: from
its first guess for the corner, one band at a time. A band that is both swept and a lock
band is swept once. The overlap of a swept band uses its own curve. An unswept band takes
the shape of the nearest swept band between its own code 0 and code 63 periods.

In the lock bands the codes are the nearest code to the lock period and the one above it,
and the crossing of a group of eight codes nearest it (code 8k - 1 to 8k and back), which
is the change that moves fine1's lines. For each stage the bench takes the changes that
move that stage's lines and prints the smallest time from the last line's mid-level
crossing to the next mid-level crossing at the stage's input nodes (fine1's ramp nodes
ca_ramp and cb_ramp, fine2's mixing node), and the smallest margin. The margin is the
lesser of two gaps: from the last line reaching 90 % of its swing to the next edge's 20 %
point, and from the previous edge's 80 % point to the first line leaving 10 % of its swing.
A negative margin means that a code change meets an interpolator edge.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - f_min_mhz, f_max_mhz
     - frequency at band 15 code 63, and at band 0 code 0
   * - band_overlap_min_codes
     - codes of band b whose period reaches code 0 of band b+1, fewest over the pairs
   * - fine_span_min_steps
     - span of codes 0 to 63 over the local coarse step, smallest over the bands
   * - fine_reversals, fine_step_ratio_max
     - steps that do not lengthen the period, and the largest step over its band's mean,
       over the swept bands
   * - fine_step_ratio_band, fine_step_ratio_code
     - band and code of the largest step ratio; a step is named by its upper code
   * - fine_reversal_K_band, fine_reversal_K_code
     - band and code of each reversal, K from 0
   * - sweep_bands, swept_band_K
     - number of swept bands, and each one
   * - fine_step_mean_max_ps
     - mean step of a band, largest over the bands
   * - duty_min_pct, duty_max_pct
     - duty cycle at outbuf's output over the measured codes that lie in 400 to 600 MHz
   * - slew_ratio_fine1, slew_ratio_fine1_out, slew_ratio_fine2
     - 20-80 % transition time of each interpolator's starved drive over the spacing of
       its two inputs (DR-8), over the band_ends codes
   * - lock_band_nN, lock_code_nN
     - lock band and nearest code for N = 4, 5 and 6
   * - line_delay_min_ps_nN, line_delay_max_ps_nN
     - time from the rising edge of dco_out before a change to the last line's mid-level
       crossing
   * - fine1_change_to_edge_ps_nN, fine2_change_to_edge_ps_nN
     - smallest time from a change of the stage's lines to the next edge at its inputs
   * - fine1_change_margin_ps_nN, fine2_change_margin_ps_nN
     - smallest margin of those changes, as defined above
   * - cpu_s, cpu_s_DECK
     - ngspice CPU time of the run and of each deck

Results
-------

The figures below come from the schematic, in runs of ``signoff sim signoff/cauvet.toml dco
--corner typ --samples 0`` and ``--corner slow --samples 0`` (no mismatch) on commit ab00d3e,
the two at once with other benches sharing the machine, and from the bench command run
with the header and netlist that ``signoff sim signoff/cauvet.toml dco --corner fast
--samples 5`` gives its sample 1 (seed 1, with mismatch), on commit 2ed9dae, whose bench
is that of ab00d3e. signoff does not accept ``--samples 1``.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast, sample 1
   * - f_min_mhz, f_max_mhz
     - 227.8, 916.9
     - 162.1, 638.5
     - 312.8, 1287.8
   * - band_overlap_min_codes
     - 16
     - 14
     - 17
   * - fine_span_min_steps
     - 1.286
     - 1.269
     - 1.298
   * - fine_reversals
     - 0
     - 1 (band 0, code 8)
     - 0
   * - fine_step_mean_max_ps
     - 4.21
     - 6.01
     - 3.20
   * - fine_step_ratio_max (band, code)
     - 1.498 (0, 33)
     - 1.469 (15, 48)
     - 2.683 (8, 56)
   * - duty_min_pct, duty_max_pct
     - 48.81, 49.37
     - 47.82, 48.84
     - 49.14, 49.68
   * - t0_ps, coarse_step_ps
     - 1090.6, 202.5
     - 1566.2, 282.7
     - 776.5, 148.1
   * - slew_ratio_fine1, slew_ratio_fine1_out, slew_ratio_fine2
     - 1.03, 0.61, 4.40
     - 1.07, 0.64, 4.95
     - 1.06, 0.61, 4.87
   * - swept bands
     - 0, 1, 4, 15
     - 0, 1, 15
     - 0, 1, 8, 15
   * - cpu_s (band_ends, lock_bands, sweeps)
     - 2,207 (444, 117, 227 + 266 + 393 + 761)
     - 2,263 (554, 105, 291 + 337 + 976)
     - 1,494 (260, 113, 137 + 163 + 324 + 497)

At slow the 500 MHz lock band is band 1, which is swept anyway, so three bands are swept.
With mismatch, fast sample 1 has its largest step at code 56 of band 8, 2.68 times the
mean, over the specification's 2, as band 0 of typ sample 1 has at code 56 (see below).

.. list-table:: Code changes in the lock bands (ps)
   :header-rows: 1

   * - Corner, N
     - Band, code
     - Line delay
     - fine1: to edge, margin
     - fine2: to edge, margin
   * - typ, 4
     - 6, 47
     - 569 to 578
     - 252.7, 186.2
     - 605.5, 558.4
   * - typ, 5
     - 4, 23
     - 569 to 578
     - 55.5, -10.5
     - 342.8, 297.4
   * - typ, 6
     - 2, 40
     - 564 to 578
     - 661.1, -85.5
     - 169.5, 124.1
   * - slow, 4
     - 3, 14
     - 722 to 739
     - 12.8, -82.6
     - 394.2, 331.9
   * - slow, 5
     - 1, 25
     - 722 to 740
     - 640.3, -53.8
     - 97.5, 40.6
   * - slow, 6
     - 0, 17
     - 726 to 739
     - 380.8, 96.1
     - 834.8, -132.4
   * - fast, 4
     - 11, 32
     - 464 to 469
     - 514.6, 464.2
     - 729.7, 463.3
   * - fast, 5
     - 8, 14
     - 461 to 469
     - 284.4, 234.3
     - 473.6, 440.3
   * - fast, 6
     - 6, 2
     - 463 to 469
     - 140.1, 89.6
     - 311.8, 279.2

A code change meets fine1's ramp edges at typ for N = 5 and 6 and at slow for N = 4 and 5,
and fine2's mixing node at slow for N = 6 (see :doc:`failures/code-line-timing`). At fast
sample 1 every margin is positive. The lines
move 564 to 578 ps after the rising edge of dco_out at typ: the divider and dith_clk's
buffer take about 336 ps, and the bridge delay, edge and line buffer the rest. The review
of the loop (DR-25) read 420 to 490 ps in the loop deck at a 20 ps step. The difference is
not explained yet.

The one reversal at slow is the step from code 7 to code 8 of band 0, the crossing of a
group of eight that moves fine1's lines. The first period after a change differs from the
settled period of the same code, and this is what the bench measures
(see :doc:`failures/fine-change-transient`). In band 0 at slow
(commit 2ed9dae, hand run on the slow header without mismatch, codes 6, 7, 8, 9, 8, 8, 8,
7, 7, 7 in one deck) code 8 read 1,607.2 ps after the change from 7, 1,610.1 ps after the
change from 9, and 1,611.0 and 1,611.3 ps one and two dith_clk periods later. Code 7 read
1,629.6 ps after the change from 8, then 1,608.9 and 1,609.0 ps. Settled, the step from 7
to 8 is about +2.4 ps. vbn and vbp did not move beyond their ripple of 40 to 50 mV at the
change, so the bias is not the cause, and the cause is not known yet.

Step check
----------

The same hand run at a 5 ps maximum step moved the steps from code 6 to 9 by at most
0.05 ps (9.336, 0.054 and 9.124 ps at 10 ps against 9.363, 0.005 and 9.137 ps at 5 ps),
and the periods by about 0.8 ps, which moves f_max at slow by 0.3 MHz against a tenth of
its 38 MHz margin. For the step ratio that is under a tenth of its margin
(0.5 of a mean step of 5.8 ps, so 0.29 ps). Band 15 at typ (the typ header, codes 6, 7, 8,
9, 39, 40, 41) moved its steps by at most 0.06 ps (5.120, 1.948, 3.371, 5.988 and 3.082 ps
against 5.161, 1.962, 3.309, 6.006 and 3.059 ps) and its periods by 7 ps, against a tenth of
the ratio's margin of about 0.21 ps. The bench therefore keeps its 10 ps step. The decks
took 38 and 67 CPU s (band 0) and 81 and 126 s (band 15) at 10 and 5 ps.

Sweep of every band
-------------------

``make dco-sweep`` runs the bench's 64-code sweep in every band with the sign-off's five
mismatch samples at typ, slow and fast (240 decks), outside CI. It takes each sample's
header and netlist from signoff itself: it runs ``signoff sim`` on the dco bench with
``CAUVET_DCO_RECORD`` set, under which the bench records what signoff gives it and
simulates nothing, so the samples are signoff's samples 1 to 5 (seeds 1 to 5). It prints
each step as it starts and ends, and after every band it rewrites its table
``build/dco_sweep/result.csv`` (one row a corner, sample and band, failures too) and the
summary :doc:`dco_sweep`, which names the commit it ran on. ``BANDS``, ``SAMPLES`` and
``CORNERS`` narrow it.

From the CPU times above, the bands take about 230 s (band 0) to 760 s (band 15) at typ,
290 s to 980 s at slow and 140 s to 500 s at fast, so a whole sweep is about 32 CPU hours. Only band 0 at typ,
sample 1 has been run (``make dco-sweep BANDS=0 SAMPLES=1 CORNERS=typ`` on commit 2ed9dae
with this page and ``signoff/cauvet.toml`` changed, 191 CPU s). With mismatch its largest
step is 2.71 times the mean, at code 56, over the specification's 2. The full sweep has
not been run yet.

CPU time
--------

A run takes about 37 CPU minutes at typ and at slow and 25 at fast, against the plan's 16
minutes (see
:doc:`failures/dco-scope-cpu-time`). Each code holds one dith_clk period, two DCO periods,
and at the 10 ps step the cost follows the simulated time, so band 15 takes a third of
the run. The bench's time-out in ``signoff/cauvet.toml`` covers the measured time with
runs sharing the machine.
