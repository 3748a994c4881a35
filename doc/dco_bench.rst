DCO bench
=========

The dco bench measures the oscillator as it runs in the loop: the bias, the dco level
(coarse, fine1 and fine2 in a ring), and outbuf into the 200 fF clock root and the divider
on dco_out, through the macro's 40 um of wire (8 fF). Every code line carries 20 um
(4 fF). The divider's outputs carry the macro's wires, 30 um (6 fF) on fb and 50 um
(10 fF) on dith_clk, and at their ends the gate capacitance of the PFD's input (1.5 fF,
two 0.6 um gates) and of the logic's input buffer (2 fF), estimated from the devices and
not measured. With the PFD and a kit ``sg13g2_buf_2`` in their place the margins deck of
fast mismatch sample 3 found no operating point on any solver setting
(:doc:`failures/retime-operating-point`). It runs at every corner and, with mismatch, for
every sample.

Method
------

The transient pauses on dco_out's own edges (``stop when``), the code sources are
switched there with ``alter``, and the run resumes, so every code change falls at the same
point of the DCO's cycle. A change made just after an edge of dco_out leaves the next
full period of the other edge clean, because both of its edges pass the fine stages after
the change. The band is changed only with en low: en drops, the ring stops, the thermometer
code changes, and en rises again. The bench fails if dco_out moves while the band changes.

The bias is enabled from the start, but vbn and vbp move to the running ring's level after
en rises, with a time constant of about 3.7 ns at typ and 6 ns at slow
(:doc:`failures/dco-start-settling`). Every deck therefore keeps the first code for five
time constants after en rises from rest (20 ns at typ, 30 ns at slow and 13 ns at fast) and
then up to the next rise of dco_out, and measures it over the last whole period before the
change. A band change holds en low for under a nanosecond with bias_en high, so the bias
moves only by the difference between the two bands. The first code of every later band is
measured in the second whole period after en rises, as before, where it lies within 0.4 ps
of the settled period, far inside the margins of the rows that the band ends feed
(f_min_mhz, band_overlap_min_codes, fine_span_min_steps and fine_step_mean_max_ps). The
residue left on a measured period is given in the failure note. The loop bench's preset runs
(``code_periods``) keep the earlier start with no hold, so they read the first code in the
first whole period after en rises; the quiet runs of the closed loop then correct the preset.

Run (a) measures every band at codes 0 and 63, with the code sources on the dco's lines.
It runs at a maximum step of 15 ps, or 55 steps in band 0's estimated period where that is
shorter (13 ps at fast), since its rows (f_min_mhz, f_max_mhz, band_overlap_min_codes,
fine_span_min_steps and fine_step_mean_max_ps) hold margins far wider than the step moves
them (:doc:`step_study`). ``--band-ends-step`` sets that step.

Run (b) runs in the band nearest 500 MHz with the code retiming between the code sources
and the dco, as in the macro (:doc:`code_retime`). The logic's word changes at the fall of
dco_out that follows each rise, since in the loop it changes a fixed delay after the rise,
one code a period: first the 64 codes in order and then the codes that a loop locked at
2.000 ns visits there (the nearest code, its upper neighbour and the nearest crossing of
eight codes, which moves fine1's lines both ways). A word set at a fall is taken at the
next rise of p1b and released at the fall of p1b after it, so each code's period runs
from the fall of dco_out after its change to the next fall, and both of that period's
edges pass the fine stages after the release. ``--step`` sets run (b)'s maximum step
(10 ps, and 6.5 ps at fast and at the crossings, where 10 ps did not hold the step ratio,
:doc:`step_study`). A change made at a fall waits for a rise before its own pause, because a pause on
a fall started below half would end at once (:doc:`failures/dco-retimed-double-pause`).

The first period after a change that enables more of fine1's units is not yet the settled
period of its code. A run of band 5 at typ through the retiming that holds codes for two
to four periods (``retimed_run`` with codes 6, 7, 7, 7, 8, 8, 8, 8, 9, 9, 9, 8, 8, 8, 7, 7,
7, 15, 15, 16, 16, 16, 15, 15, 15, schematic, no mismatch, 10 ps step, 116 CPU s, on the
commit of the figures below) read the first period after 7 to 8, 7 to 15 and 15 to 16 1.1,
1.2 and 1.0 ps above the later periods of the same code, which agree within 0.1 ps. After
8 to 7 and 16 to 15, which disable fine1 units, the first period was 0.1 and 0.3 ps long,
and after changes of fine2's lines alone (8 to 9, 9 to 8) at most 0.2 ps. The loop holds
each code for one dith_clk period, two DCO periods, and meets the same first period, so
the bench keeps one period a code as the loop applies them; the step into each group of
eight therefore reads about 1 ps (a quarter of a fine step at typ) wider than the settled
curve gives, and the step after it as much narrower
(:doc:`failures/fine-change-transient`).

The fine stages see the same drive from cell 0's MUX in every band, so the shape of the
fine curve is taken from the swept band and scaled onto each band's own code-0 and code-63
periods where a figure needs the whole curve (band overlap). The reversals and the step
ratio are counted in the swept band, and the span and the mean step in every band. A full
table of 16 bands by 64 codes would cost about an hour of CPU a run, against the bench's
budget of 16 CPU minutes (:doc:`cpu_time`). The bench prints the CPU time of each run
(``cpu_s_band_ends``, ``cpu_s_sweep``) and of the whole bench (``cpu_s``).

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
     - steps that do not lengthen the period, and the largest step over the mean, in the
       swept band
   * - fine_step_mean_max_ps
     - mean step of a band, largest over the bands
   * - duty_min_pct, duty_max_pct
     - duty cycle at outbuf's output over the measured codes that lie in 400 to 600 MHz
   * - slew_ratio_fine1, slew_ratio_fine2
     - 20-80 % transition time of each interpolator's input or output over the spacing of
       its two inputs (DR-8): fine1's ramps over the ca to cb spacing, and fine2's mixing
       node over the p1a to p1b spacing. Both are held to 1.5 to 3
   * - slew_ratio_fine1_out
     - 20-80 % transition time of p1a, fine1's mixing node, over the ramp spacing, printed
       only

Code line margins
-----------------

Every deck carries the retiming block (:doc:`code_retime`), because it loads p1a and p1b.
Run (a) drives the dco's lines directly and leaves the block's outputs unused. Run (b)
drives the logic's lines into the block and its outputs into the dco, as in the macro, and
the margins are judged over all of its changes: the 63 changes of the sweep, seven of which
move fine1's lines, and the changes of the N = 5 codes after it. Until commit d65b9ad a
separate margins deck ran only the N = 5 codes, with three or four fine1 changes.

A change of a stage's lines runs from the first line (retimed line or its complement inside
the stage) leaving 10 % of its swing to the last one passing 90 %. The stage's edges run
from 20 % to 80 % of the supply on the nodes of its tri-state buffers: ca, cb, p1a and p1b
for fine1, and p1a, p1b and the mixing node for fine2. The margin of a change is the smaller
of the time from the lines' settling to the start of the next edge and the time from the
end of the previous edge to the lines' first move, over every node of the stage. A negative
margin is a change that met an edge.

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
   * - ``capture_lead_ps``
     - shortest time from a rise of the block's capture to the next rise of dco_out

``python -m cauvet.dco_bench --margins`` runs only run (a) and this run in the lock bands of
N = 4, 5 and 6, the bands whose codes 0 and 63 bracket 2.5, 2.0 and 1.667 ns, chosen as the
loop's preset chooses them (its first guess, at most three moves, then the neighbour if the
period lies in the band's outer quarter and nearer the neighbour's middle). It prints
``lock_band_nN``, ``lock_code_nN`` and the figures above with the suffix ``_nN``. No row
judges these figures.

The margins below come from ``SIGNOFF_CORNER=C nice -n 5 build/venv/bin/python -m
cauvet.dco_bench --margins`` at each corner (schematic, no mismatch, 10 ps maximum step),
slow and fast on commit 7e2500c and typ on commit 2f02b73, whose circuits are the same.
Every margin is positive, and the smallest, fine1's in band 0 at slow, is the band whose
next edge comes soonest.

.. list-table::
   :header-rows: 1

   * - Corner
     - N
     - Band, code
     - fine1 margin
     - fine2 margin
     - capture_lead_ps
   * - typ
     - 4
     - 7, 45
     - 56.0 ps
     - 120.7 ps
     - 2,239.2
   * - typ
     - 5
     - 5, 18
     - 51.5 ps
     - 120.8 ps
     - 1,724.6
   * - typ
     - 6
     - 3, 28
     - 54.2 ps
     - 120.6 ps
     - 1,402.9
   * - slow
     - 4
     - 4, 11
     - 67.7 ps
     - 163.7 ps
     - 2,107.9
   * - slow
     - 5
     - 2, 15
     - 76.4 ps
     - 177.1 ps
     - 1,612.4
   * - slow
     - 6
     - 0, 52
     - 19.7 ps
     - 169.7 ps
     - 1,256.9
   * - fast
     - 4
     - 12, 38
     - 36.0 ps
     - 88.2 ps
     - 2,314.7
   * - fast
     - 5
     - 9, 13
     - 34.0 ps
     - 88.1 ps
     - 1,822.5
   * - fast
     - 6
     - 6, 38
     - 36.4 ps
     - 88.3 ps
     - 1,481.7

The same runs gave t0_ps 952.6, 1,352.8 and 689.5 at typ, slow and fast: band 0 at code 0
runs at 739.2 MHz at slow. They took 372, 427 and 331 CPU s with other runs loading the
machine. At slow, halving the step to 5 ps (commit 2f02b73) moved fine1's margins by at most
0.2 ps, and fine2's by 12 ps at N = 5, where the 5 ps run's lock code was one higher, less
than a tenth of the margin. At fast the 5 ps run moved fine1's margins by at most 0.6 ps
and fine2's from 88.1 and 88.3 to 96.3 and 96.5 ps at N = 5 and 6, whose lock codes it found
two and one higher, just under a tenth of the margin. The typ corner was not rerun at half
the step.

Figures without mismatch
------------------------

The bench of commit bf96add, which sweeps through the retiming and runs run (a) at 15 ps
(13 ps at fast), gave the figures below (``SIGNOFF_CORNER=C nice -n 5
build/venv/bin/python -m cauvet.dco_bench``, schematic, no mismatch, four dco runs at once
on the 8 cores and no other load). The fast column is its run with ``--step 6.5``, the
sweep step that the bench takes at fast since, which ran beside a sign-off run, with the
figures of the 10 ps run in parentheses. Beside them is the bench of commit d65b9ad at slow,
run at the same time (run (a) and the sweep at 10 ps on direct lines and the margins
deck with the N = 5 codes).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - slow, d65b9ad
   * - f_min_mhz
     - 243.69
     - 174.45
     - 332.38
     - 174.71
   * - f_max_mhz
     - 1,041.93
     - 734.11
     - 1,438.76
     - 734.54
   * - t0_ps
     - 959.75
     - 1,362.19
     - 695.04
     - 1,361.39
   * - band_overlap_min_codes
     - 17
     - 18
     - 18
     - 18
   * - fine_span_min_steps
     - 1.385
     - 1.409
     - 1.381
     - 1.410
   * - fine_reversals
     - 0
     - 0
     - 0
     - 0
   * - fine_step_mean_max_ps
     - 4.622
     - 6.506
     - 3.406
     - 6.500
   * - fine_step_ratio_max
     - 1.489
     - 1.419
     - 1.494 (1.410 at 10 ps)
     - 1.595
   * - duty_min_pct, duty_max_pct
     - 48.63, 49.47
     - 47.35, 48.81
     - 48.77, 49.60
     - 47.35, 48.81
   * - sweep_band
     - 5
     - 2
     - 9
     - 2
   * - fine1_line_margin_ps
     - 40.58 (11 changes)
     - 66.96 (12 changes)
     - 25.93 (11 changes; 25.30 at 10 ps)
     - 76.39 (4 changes)
   * - fine2_line_margin_ps
     - 116.79 (69 changes)
     - 161.28 (67 changes)
     - 87.00 (69 changes; 86.46 at 10 ps)
     - 177.14 (4 changes)
   * - cpu_s
     - 642
     - 675
     - 552 (578 at 10 ps)
     - 927

The band ends at 15 ps move f_min_mhz by -0.15 %, f_max_mhz by -0.06 % and t0_ps by +0.8 ps
at slow against the 10 ps run. The step ratio falls by 0.18 at slow, since the sweep now
changes the codes through the retiming as the loop does, where the earlier sweep changed
the dco's lines from the sources a little after an edge of dco_out. The fine1 margins are
smaller than the margins deck's because run (b) judges every fine1 change of the sweep,
the worst of which are not among the N = 5 codes. At slow run (a) took 453 CPU s and the
sweep with the margins deck 474 s on commit d65b9ad. On bf96add the slow run printed
slew ratios of 1.398 and 4.202 and a capture_lead_ps of 1,544.5.


The bench on commit f58f563, with the start hold and the macro's loads on fb and dith_clk,
gave the figures below (``SIGNOFF_CORNER=C nice -n 5 build/venv/bin/python -m
cauvet.dco_bench``, schematic, no mismatch, 10 ps step). Beside them are the ranges over
mismatch samples 1 to 5 of the sign-off run of commit ec2eb71, which measured each band's
first code in the first whole period after the start and loaded fb and dith_clk with 5 fF
each.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - typ, ec2eb71
     - slow
     - slow, ec2eb71
   * - f_min_mhz
     - 244.38
     - 244.09 to 245.66
     - 174.70
     - 174.61 to 175.52
   * - f_max_mhz
     - 1,042.95
     - 1,044.66 to 1,058.64
     - 734.54
     - 735.54 to 744.94
   * - t0_ps
     - 958.82
     - 944.61 to 957.25
     - 1,361.40
     - 1,342.38 to 1,359.55
   * - band_overlap_min_codes
     - 17
     - 16 to 18
     - 18
     - 16 to 18
   * - fine_span_min_steps
     - 1.387
     - 1.324 to 1.403
     - 1.410
     - 1.340 to 1.424
   * - fine_reversals
     - 0
     - 0 to 1
     - 0
     - 0 to 2
   * - fine_step_mean_max_ps
     - 4.619
     - 4.513 to 4.605
     - 6.503
     - 6.367 to 6.492
   * - fine_step_ratio_max
     - 1.674
     - 1.575 to 2.218
     - 1.606
     - 1.475 to 2.123
   * - duty_min_pct, duty_max_pct
     - 48.63, 49.46
     - 48.06 to 49.12, 48.83 to 49.81
     - 47.36, 48.82
     - 46.69 to 48.08, 48.03 to 49.29
   * - coarse_step_ps
     - 190.10
     - 190.07 to 190.73
     - 264.59
     - 264.60 to 265.34
   * - fine_step_ps
     - 4.482
     - 4.405 to 4.494
     - 6.381
     - 6.325 to 6.454
   * - sweep_band
     - 5
     - 5
     - 2
     - 2
   * - slew_ratio_fine1, slew_ratio_fine1_out
     - 1.372, 0.725
     - 1.376 to 1.395, 0.727 to 0.735
     - 1.398, 0.730
     - 1.405 to 1.421, 0.734 to 0.739
   * - slew_ratio_fine2
     - 4.238
     - 3.806 to 4.735
     - 4.180
     - 3.699 to 4.642
   * - fine1_line_margin_ps (changes)
     - 51.29 (3)
     - 46.04 to 55.32 (3)
     - 76.39 (4)
     - 74.77 to 80.17 (3 or 4)
   * - fine2_line_margin_ps (changes)
     - 119.80 (5)
     - 115.80 to 124.35 (5)
     - 177.12 (4)
     - 165.26 to 175.21 (4 or 5)
   * - fine1_change_to_edge_ps
     - 596.07
     - 592.17 to 600.67
     - 445.99
     - 433.35 to 458.93
   * - fine2_change_to_edge_ps
     - 605.67
     - 601.12 to 613.50
     - 486.97
     - 450.56 to 494.76
   * - capture_lead_ps
     - 1,724.71
     - 1,709.60 to 1,745.01
     - 1,614.56
     - 1,577.81 to 1,639.85
   * - cpu_s
     - 1,351
     - 842 to 851
     - 1,248
     - 868 to 887

Every row that the sign-off judges is met at both corners. Without mismatch the bench
before the hold gave t0_ps 952.6 and 1,352.8, fine_step_ratio_max 1.66 and 1.58,
fine_span_min_steps 1.363 and 1.385, band_overlap_min_codes 17 and 17, duty 48.6 to 49.5 %
and 47.5 to 48.8 %, and slew ratios 1.37 and 4.24, and 1.40 and 4.18, at typ (commit
7e2500c) and slow (commit 2f02b73), and the margins run of N = 5 in the same bands gave
fine1 margins of 51.5 and 76.4 ps and fine2 margins of 120.8 and 177.1 ps
(:doc:`code_retime`). The hold lengthens t0_ps by 6.2 ps at typ and 8.6 ps at slow, the
bias's settling (:doc:`failures/dco-start-settling`), so f_max_mhz falls by about 0.65 %
and band 0 at code 0 runs at 734.5 MHz at slow. Against those runs the step ratio and the
span rise by at most 0.03, band_overlap_min_codes rises by one code at slow, the duty
moves by at most 0.15 %, and the margins by at most 1 ps. The CPU time grows by about
400 to 500 s a run, for the 240 ns of holds (:doc:`cpu_time`). The fast corner was not
run.

The bench of the product (commit 951ddd2) puts the macro's one 8 fF wire on dco_out in place
of two 6 fF wires, holds the first code 20 ns at typ and 30 ns at slow after a start from
rest, and holds none after a band change. Without mismatch it gave, at typ and slow:
f_min_mhz 244.385 and 174.705, f_max_mhz 1,043.06 and 734.54, t0_ps 958.72 and 1,361.39,
band_overlap_min_codes 17 and 18, fine_span_min_steps 1.388 and 1.410, no reversal,
fine_step_mean_max_ps 4.620 and 6.500, fine_step_ratio_max 1.679 and 1.595, duty 48.64 to
49.47 % and 47.35 to 48.81 %, slew ratios 1.372 and 4.237, and 1.399 and 4.180, fine1
margins 51.2 and 76.4 ps and fine2 margins 119.8 and 177.1 ps, within 0.01 of every
figure of commit f58f563 above. It took 716 and 763 CPU s, the two at once with a third dco
run and no other load.

Full-scope deck
---------------

``cauvet/dco_scope.py`` holds a deck with the whole scope of the fine rows: codes 0 and 63
of every band, and all 64 codes of bands 0, 1 and 15 and of the 500 MHz lock band. Each
fine line is driven by a kit ``sg13g2_buf_2`` from a 30 ps edge 160 ps after the
buffered dith_clk rises, which is when the loop's bridges move them, so every code holds
one dith_clk period (two DCO periods). fb and dith_clk carry the macro's loads, as in the
one-band bench (since commit f58f563; the figures below come from before it, with 5 fF on
fb and 2 fF of wire on dith_clk). The period is measured once a code, from the first
edge after the last line has settled, and must end before the next change begins. en and
the band lines change only with the ring stopped, as in the one-band bench. Each band's
first code is held for 30 ns after the ring starts, because vbn and vbp settle to the
running ring with a time constant of up to 6 ns (:doc:`failures/dco-start-settling`), and
is measured from the next rise of dith_clk. The swept
bands give their own codes 0 and 63, and the band ends are run for the other bands. The
lock band is found from the band table as the loop's preset finds it. The deck also
prints the band and code of the largest step over its band's mean
(``fine_step_ratio_band``, ``fine_step_ratio_code``) and of each reversal
(``fine_reversal_K_band``, ``fine_reversal_K_code``), and the slew over spacing at codes
0 and 63 of every band.

One run takes about 2,100 to 2,200 CPU s, against the plan's 16 CPU minutes a run, so
the deck is not the
sign-off's bench (:doc:`failures/dco-scope-cpu-time`,
:doc:`failures/dco-scope-attempt-2`). It is the deck of ``make dco-sweep``, which sweeps
all 64 codes of all 16 bands with the sign-off's five mismatch samples at typ, slow and
fast outside CI and writes :doc:`dco_sweep`. ``python -m cauvet.dco_scope --band B
--codes FIRST-LAST`` sweeps part of one band.

Its figures on the schematic of 5ce09ab without mismatch, at the 10 ps step
(``SIGNOFF_CORNER=C nice -n 5 build/venv/bin/python -m cauvet.dco_scope``, commit
7c41ce8):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - bands swept
     - 0, 1, 4, 15 (lock band 4)
     - 0, 1, 15 (lock band 1)
   * - f_min_mhz, f_max_mhz
     - 244.95, 1052.84
     - 175.07, 740.36
   * - band_overlap_min_codes, fine_span_min_steps
     - 17, 1.376
     - 17, 1.399
   * - fine_reversals
     - 0
     - 0
   * - fine_step_mean_max_ps
     - 4.591
     - 6.461
   * - fine_step_ratio_max (band, code)
     - 1.569 (15, 48)
     - 1.583 (15, 48)
   * - smallest step (band, code)
     - 1.58 ps (4, 8)
     - 2.41 ps (15, 8)
   * - duty_min_pct to duty_max_pct
     - 48.47 to 49.39
     - 47.08 to 48.69
   * - slew_ratio_fine1, slew_ratio_fine1_out, slew_ratio_fine2
     - 1.379, 0.691, 4.304
     - 1.405, 0.698, 4.275
   * - CPU time
     - 2,178 s
     - 2,108 s

The smallest step of every swept band lies at the first change of fine1 (code 7 to 8, and
8 to 9 in band 1 at slow). Codes
0 to 16 of band 15 at slow (``--band 15 --codes 0-16`` on commit 2a1c890, before the
30 ns hold) at a 5 ps step moved single steps by at most 0.026 ps from the 10 ps run, the
smallest from 2.427 to 2.401 ps, and the periods by -4.9 ps.

With slow mismatch samples 1 and 2 (``signoff sim signoff/cauvet.toml dco --corner slow
--samples 2`` with the configuration's dco command set to ``cauvet.dco_scope`` in the
working tree, commit cc08511, before the 30 ns hold) the deck took 1,706 and 1,725 CPU s
and found no reversal. Sample 2 gave fine_step_ratio_max 2.888 at band 15 code 40 (steps
of 13.0 to 17.6 ps at codes 32, 40, 48 and 56, where fine1 moves, against a mean of
6.10 ps), over the limit of 2, in a band that the one-band bench does not sweep.

The deck of commits ab00d3e to 2f8dd03 (the first attempt, on the DCO before
:doc:`failures/dco-t0-attempt-3`) ran the same scope with a run of every band's ends
and took 2,207 CPU s at typ and 2,263 s at slow. Its figures are in the history of this
page.
