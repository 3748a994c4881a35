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

Full scope, not in the product
------------------------------

A bench with the whole scope of the fine rows was built and run in commits ab00d3e to
2f8dd03: every band at codes 0 and 63, all 64 codes of bands 0, 1 and 15 and of the
500 MHz lock band, codes changed through kit buffers 160 ps after the buffered dith_clk
rises, one period measured a code, and the margins from each code change to the next
interpolator edge in the lock bands of N = 4, 5 and 6. It also carried ``make
dco-sweep``. One run took 2,207 CPU s at typ and 2,263 s at slow without mismatch and
1,494 s at fast with mismatch sample 1, so the sign-off's fifteen runs would take about
8 CPU hours (:doc:`failures/dco-scope-cpu-time`). It is kept in the history and is not
the sign-off's bench. Its figures, on the schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, no mismatch
     - slow, no mismatch
     - fast, sample 1
   * - bands swept
     - 0, 1, 4, 15
     - 0, 1, 15 (lock band 1)
     - 0, 1, 8, 15
   * - f_min_mhz, f_max_mhz
     - 227.8, 916.9
     - 162.1, 638.5
     - 312.8, 1287.8
   * - band_overlap_min_codes, fine_span_min_steps
     - 16, 1.286
     - 14, 1.269
     - 17, 1.298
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
   * - duty_min_pct to duty_max_pct
     - 48.8 to 49.4
     - 47.8 to 48.8
     - 49.1 to 49.7

The code changes met fine1's ramp edges at typ for N = 5 and 6 and at slow for N = 4 and
5, and fine2's mixing node at slow for N = 6 (:doc:`failures/code-line-timing`). The slow
reversal is the first period after a change of fine1's lines
(:doc:`failures/fine-change-transient`). Halving the step to 5 ps moved the fine steps of
band 0 at slow and band 15 at typ by at most 0.06 ps.
