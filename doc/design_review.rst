Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan's own equations and reported the faults below. A second
reading of the plan added the cases P-1 to P-5. Each row gives the failing case, its
severity, the fix, and the test or run that covers it. A part that is not built yet is
named, and its row stands in ``signoff/pending`` until it is.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Without dither the fine code's quantization drives a limit cycle of 19 to 34 ps
       rms, and a dither at a quarter of the DCO frequency has no clock in a modulo-5 or
       modulo-6 divider.
     - Breaks the jitter row, threatens the phase error row.
     - A first-order sigma-delta modulator on the filter's fractional bits, clocked by
       dith_clk (dco/2 from a toggle flip-flop in the divider). The fractional word
       crosses on a toggle strobe through two flip-flops.
     - The transistor loop bench runs with the modulator in the loop. The logic test
       checks the modulator's mean code over 1024 dith_clk cycles. The jitter row comes
       with the model bench.
   * - DR-2
     - A band move without re-centring the integrator makes the loop hop between bands.
     - Breaks lock and the lock time row.
     - The band moves only after 16 cycles with the code at an end, and the integrator
       is shifted by S/dT and clamped.
     - Not built yet: the band search and acquisition logic, with a logic bench case
       where the search picks a band one off.
   * - DR-3
     - With default gains and the needed code anywhere from 1 to 82, acquisition took
       up to 4.2 us against 1.5 us budgeted.
     - Breaks the lock time row.
     - The model carries the PFD's cycle slips, the filter widens its gains while the
       TDC saturates, and acquisition is budgeted at 3.0 us.
     - Not built yet: the model's lock time at every corner and ratio.
   * - DR-4
     - A calibration with the filter held on an integer code lets the phase walk until
       the TDC saturates, and a +8 step near code 63 clips and misreads the gain.
     - Breaks the bandwidth rows.
     - The modulator runs while the filter is held, the filter is released between
       pairs, a code outside the window moves the band first, and a clipped step is
       refused.
     - Not built yet: the gain calibration and its logic bench cases.
   * - DR-5
     - A fine span of 1.25 coarse steps over codes 0 to 63 leaves 2.5 % over the 1.2
       row, which mismatch uses up.
     - Breaks the fine span row.
     - S = 200 ps and a span of 1.32 coarse steps built from coarse-cell replicas.
     - The dco bench's fine_span and fine_step_mean figures, with mismatch at every
       corner.
   * - DR-6
     - The loop bench and the benches' sum exceeded the CI budget.
     - Breaks the CI budget.
     - The loop bench keeps to 24 minutes, both long benches are timed on a first run,
       and faults aim at the model and logic benches and at DRC and LVS.
     - The measured CPU time of one dco run and one loop run, in :doc:`cpu_time`.
   * - DR-7
     - A glitch-free mux cannot switch to the reference while the DCO is stopped.
     - Breaks the bypass mode.
     - The DCO side of the mux is cleared asynchronously while the DCO is disabled.
     - Not built yet: the bypass mode, with its outbuf and logic bench cases.
   * - DR-8
     - A constant-gm bias lets the interpolators' slew drift against their edge spacing
       by a factor of 0.43 to 2.3 over corners.
     - Threatens the monotonic and step ratio rows.
     - A replica bias of the coarse cell's drive, so the interpolators' slew tracks t_c.
     - The dco bench prints slew over spacing for both interpolators at each corner.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P-1
     - The crossing of the filter's word into the dith_clk domain adds most of a
       reference period of delay, which a model with the filter's one sample alone
       omits. The same gains then give a wider loop with less phase margin.
     - Breaks the bandwidth and agreement rows.
     - The model carries the crossing at dith_clk resolution (two whole dith_clk periods
       after the first edge at or past the reference edge, as the logic does), and the
       default gains are designed with it.
     - ``tests/test_model.py`` (the crossing delay and its cost in margin). The
       bandwidth rows come with the model bench.
   * - P-2
     - A band change in a running ring can launch extra edges, and a ring with three
       edges runs near three times its frequency while its count still passes.
     - Breaks band search and lock.
     - Every band change is made with en low: drop en, let the ring stop, change the
       code, raise en. The DCO stops with every node static while en is low.
     - The dco bench changes band only this way and fails if the ring still runs while
       the code changes. Not built yet: the band search and a transistor run of band
       moves in the loop (``band-change-run`` in the pending list).
   * - P-3
     - At the slow corner after extraction band 0 can count fewer than 16 edges at code
       32 while it still reaches 600 MHz at a lower code, so the search ends with no
       band.
     - Breaks lock at the slow corner.
     - When band 0 counts fewer than 16, band 0 is taken and acquisition starts;
       search_fail is set only if the code then stays at 0 without lock.
     - Not built yet: the band search and its logic bench case.
   * - P-4
     - A fine span over 1.2 coarse steps leaves lock points with no band whose code lies
       in 8 to 55, so the calibration moves band back and forth or clips.
     - Breaks calibration and the bandwidth rows.
     - The calibration steps by +-4 codes and accepts codes 4 to 59, wider than the
       largest band step, with more pairs averaged.
     - Not built yet: the gain calibration and a logic bench sweep of the lock code.
   * - P-5
     - The two readings of a +8/-8 pair differ by 8 g, since phase accumulates, so logic
       that takes the difference as 16 g halves g and doubles the gains.
     - Breaks the bandwidth rows.
     - The pair's difference is defined as 8 g, and the bandwidth row is computed from
       the gains that the simulated calibration produces.
     - Not built yet: the gain calibration, with CALRES checked against the plant's g.
