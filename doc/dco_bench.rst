DCO bench
=========

The dco bench measures the oscillator as it runs in the loop: the bias, the dco level
(coarse, fine1 and fine2 in a ring), outbuf into the 200 fF clock root, and the divider
on dco_out as its load. It runs at every corner and, with mismatch, for every sample.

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
     - 20-80 % transition time of each interpolator's starved drive over the spacing of
       its two inputs (DR-8): fine1's ramp drivers, and fine2's mixing node
