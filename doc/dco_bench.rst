DCO bench
=========

The dco bench measures the oscillator as it runs in the loop: the bias, the dco level
(coarse, fine1 and fine2 in a ring), outbuf into the 200 fF clock root, and the divider
as dco_out's load, each at the end of 30 um of wire (6 fF). Every code line carries 20 um
(4 fF). It runs at every corner and, with mismatch, for every sample.

Method
------

The transient pauses on dco_out's own edges (``stop when``), the code sources are
switched there with ``alter``, and the run resumes, so every code change falls at the same
point of the DCO's cycle. A change made just after an edge of dco_out leaves the next
full period of the other edge clean, because both of its edges pass the fine stages after
the change. The band is changed only with en low: en drops, the ring stops, the thermometer
code changes, and en rises again. The bench fails if dco_out moves while the band changes.

Run (a) measures every band at codes 0 and 63. Run (b) sweeps the 64 fine codes in the band
nearest 500 MHz. The fine stages see the same drive from cell 0's MUX in every band, so the
shape of the fine curve is taken from the swept band and scaled onto each band's own code-0
and code-63 periods where a figure needs the whole curve (band overlap). The reversals and
the step ratio are counted in the swept band, and the span and the mean step in every band.
A full table of 16 bands by 64 codes would cost about an hour of CPU a run, against the
bench's budget of 8 minutes.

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

Full-scope deck
---------------

``cauvet/dco_scope.py`` holds a deck with the whole scope of the fine rows: codes 0 and 63
of every band, and all 64 codes of bands 0, 1 and 15 and of the 500 MHz lock band. Each
fine line is driven by a kit ``sg13g2_buf_2`` from a 30 ps edge 160 ps after the
buffered dith_clk rises, which is when the loop's bridges move them, so every code holds
one dith_clk period (two DCO periods). The period is measured once a code, from the first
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
