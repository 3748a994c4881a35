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
     - The logic bench's ``band_one_off`` (RTL with the model's plant, sign-off run of
       610fad0): the search takes
       band 1, whose lock code lies above 63, the code held at 63 moves the band to 2 and
       the integrator by -43.31 codes, and the loop locks at 6.69 us. The start-up model's
       starts at every corner and ratio (``model.lock_time_us``, :doc:`model_bench`), and
       :doc:`failures/acquisition-band-hop` for the hop that the acquisition gains made.
   * - DR-3
     - With default gains and the needed code anywhere from 1 to 82, acquisition took
       up to 4.2 us against 1.5 us budgeted.
     - Breaks the lock time row.
     - The model carries the PFD's cycle slips, the filter widens its gains while the
       TDC saturates, and acquisition is budgeted at 3.0 us.
     - ``model.lock_time_us`` from reset at every corner over N = 4, 5 and 6, eight DCO
       start phases, four dith_clk delays and both synchroniser outcomes
       (:doc:`model_bench`; 7.58, 7.92 and 5.59 us in the sign-off run of 610fad0, model), and
       the logic bench's cold starts, 3.67 to 6.66 us on the RTL in the same run
       (:doc:`logic_bench`).
   * - DR-4
     - A calibration with the filter held on an integer code lets the phase walk until
       the TDC saturates, and a +8 step near code 63 clips and misreads the gain.
     - Breaks the bandwidth rows.
     - The modulator runs while the filter is held, the filter is released between
       pairs, a code outside the window moves the band first, and a clipped step is
       refused.
     - The logic bench's ``code_near_end``: the loop acquires at code 60, moves to band 2
       before the calibration, and calibrates with cal_fail low; ``cal_fail`` for a
       calibration that cannot succeed; the calibration step's clip flag in
       ``make -f mk/logic.mk test-ctrl``.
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
     - The model carries the crossing at dith_clk resolution, as the logic does it, and
       the default gains are designed with it. Since DR-18 the code moves two whole
       dith_clk periods after the first dith_clk edge past the write on the falling
       reference edge.
     - ``tests/test_model.py`` (the crossing delay and its cost in margin). The
       bandwidth rows come with the model bench.
   * - P-2
     - A band change in a running ring can launch extra edges, and a ring with three
       edges runs near three times its frequency while its count still passes.
     - Breaks band search and lock.
     - Every band change is made with en low: drop en, let the ring stop, change the
       code, raise en. The DCO stops with every node static while en is low.
     - The dco bench changes band only this way and fails if the ring still runs while
       the code changes. The logic's band moves drop en for one reference cycle, which
       the logic bench checks in every start. A transistor run of band moves in the loop
       is not made (``band-change-run`` in the pending list).
   * - P-3
     - At the slow corner after extraction band 0 can count fewer than 16 edges at code
       32 while it still reaches 600 MHz at a lower code, so the search ends with no
       band.
     - Breaks lock at the slow corner.
     - When band 0 counts fewer than 16, band 0 is taken and acquisition starts;
       search_fail is set only if the code then stays at 0 without lock.
     - The logic bench's ``band0_short`` (see DR-17).
   * - P-4
     - A fine span over 1.2 coarse steps leaves lock points with no band whose code lies
       in 8 to 55, so the calibration moves band back and forth or clips.
     - Breaks calibration and the bandwidth rows.
     - The calibration steps by +-4 codes and accepts codes 4 to 59, wider than the
       largest band step, with more pairs averaged.
     - Replaced by DR-19's window of 5 to 57 and step of 5 codes; the logic bench's
       ``code_near_end``.
   * - P-5
     - The two readings of a +8/-8 pair differ by 8 g, since phase accumulates, so logic
       that takes the difference as 16 g halves g and doubles the gains.
     - Breaks the bandwidth rows.
     - The pair's difference is defined as 8 g, and the bandwidth row is computed from
       the gains that the simulated calibration produces.
     - Replaced by DR-19's pair, whose readings differ by 2 k g; the logic bench's
       calibration cases check CALRES against the plant's g.

Findings of the review of the first transistor loop
---------------------------------------------------

The first transistor loop was read as a design review would read it, and the revised plan
was reviewed again. DR-17 and DR-19 replace P-3, P-4 and P-5 above.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-9
     - Started 11 TDC steps late, the typ loop undershoots to -86 ps and drifts 42 ps
       between the halves of its last 32 cycles. With ki at 0.028 of kp the integral
       path's pole is about 20 cycles long, and an integer preset leaves up to half a
       code for it to remove.
     - Breaks lock_typical and lock_corners.
     - The integrator preset has 10 fractional bits and is taken from the measured
       periods. A gear shift holds the integrator in the first cycles after release
       while the TDC reads 3 steps or more. The gains are designed at the measured tau,
       fine step and latency.
     - ``tests/test_model.py`` settles +-10 and +-11 TDC steps to the lock definition
       within 46 cycles at N = 4, 5 and 6 with each corner's plant, both synchroniser
       outcomes and preset errors of +-0.1 code. lock_typical by the loop bench's two
       runs (:doc:`loop_bench`), and lock_corners once slow and fast are closed.
   * - DR-10
     - The model put the code change 0.8 reference periods after the write with tau =
       20 ps, while the logic's crossing gives 0.93 to 1.13 periods and the TDC measured
       35 ps.
     - Breaks model_agreement and every model row.
     - The model takes tau, the TDC's zero bin and the fine step of its corner, and the
       logic's latency for both synchroniser outcomes. The behavioural loop uses the
       same figures.
     - ``tests/test_model.py`` compares the model's latency with the one that the
       logic's crossing test measures in Icarus. The typ settling run's transient (transistor
       PFD and TDC, behavioural DCO) is drawn over the model's in
       ``doc/img/lock_transient.png``. model_agreement comes with
       the model bench.
   * - DR-11
     - At N = 4 the synchroniser can take 15 ns while two hold words alternate every
       10 ns, so a word can be rewritten while it is read.
     - A phase hit of up to 275 ps in silicon, invisible in an event simulator.
     - See DR-18.
     - See DR-18.
   * - DR-12
     - The TDC reads one step from -70 to +60 ps and never zero, so the loop hunts by
       one step near lock.
     - Threatens lock_typical, phase_error and the jitter row.
     - No gate sees up and dn together: the TDC has two halves, each started by one of
       up and dn and sampled by the other, which gives a 20 ps zero bin at typ (tau 18.8
       ps). The zero bin does not track over corners yet (50 ps at slow, none at fast),
       and the model uses the measured transfer (:doc:`failures/tdc-two-half`). Three
       changes to the start and stop paths did not make it track
       (:doc:`failures/tdc-zero-bin-tracking`). The whole
       transistor loop with it is over 30 minutes a corner, so the loop bench uses the
       specification's two runs (:doc:`loop_bench`).
     - The tdc bench prints tau and the zero bin's edges, width and centre at each
       corner; ``tests/test_measure.py`` checks that arithmetic.
   * - DR-13
     - Wire loads at 0.1 fF/um, an isolated wire, leave the slow corner at 545 MHz with
       real loads, and fine1's extraction costs more.
     - Breaks range_high at slow.
     - Wire loads of 0.2 fF/um (0.3 in dense banks) on every net, T0 at most 0.85 ns at
       typ, at least 700 MHz at slow on the schematic, and both interpolators' slew over
       spacing within 1.5 to 3.
     - Partly built: every sheet and every wire of the macro carries 0.2 fF/um (0.3 in
       dense banks), and the DCO reaches 744 MHz at slow on the schematic, but T0 is 0.945 ns at typ and the slew ratios are 1.37 to 1.43 for
       fine1 and 4.28 to 4.46 for fine2 (``t0-budget`` and ``dr8-slew-window`` in the
       pending list). Attempts 1 and 2 were reverted, and attempt 3 is in the product
       (:doc:`failures/dco-t0-attempt-1`, :doc:`failures/dco-t0-attempt-2`,
       :doc:`failures/dco-t0-attempt-3`).
   * - DR-14
     - The bias's enable is the DCO's en, so every band change restarts the bias and
       the first 22 % of a band-search window at slow runs starved.
     - Breaks band search and lock_time.
     - A bias_en port apart from the DCO's en.
     - ``make bench-band-change`` at typ and slow on the macro: the bias holds within
       2.6 mV of its ripple and the first period after en rises is settled. The band
       search's case in the logic bench is not built yet.
   * - DR-15
     - The dco bench sweeps the fine codes of one band, while the rows count every
       band.
     - The fine rows are judged on less than they state.
     - See DR-20.
     - See DR-20.
   * - DR-16
     - Pairs more than 5 ns apart were dropped, so a slipped cycle shortened the lock
       window instead of failing it.
     - A false lock.
     - Edges are paired by reference cycle, and a cycle with no feedback edge or with
       two fails lock.
     - ``tests/test_measure.py``: a planted slip and an extra edge at either end of the
       window and in both orders of the edge lists.
   * - DR-17
     - At slow with fine1 extracted band 0 counts 15 of 16 edges at code 32, so band
       search ends with no band though band 0 would lock at code 18.6.
     - No lock at slow, N = 6.
     - When even band 0 counts under 16, band 0 is taken and the loop acquires;
       search_fail is set only if the code then stays at 0 for 16 cycles without lock.
     - The logic bench's ``band0_short`` (sign-off run of 610fad0, RTL with the model's
       plant): band 0 counts 14.87 edges at code 32 at N = 6,
       the search takes it, and the loop locks at code 12 at 6.75 us with search_fail low;
       ``search_fail`` sets the flag where band 0 cannot reach 500 MHz.
   * - DR-18
     - With two hold words a falling-edge write still rewrites the word being read at
       N = 4, and a word written after a falling-edge capture carries the previous
       error.
     - Phase hits of up to 275 ps at N = 4; half a period more latency.
     - Three hold words are written in turn on the falling reference edge, their slot
       pointer crosses as a Johnson code through two flip-flops a bit, and y is formed
       combinationally from the TDC word before that edge.
     - ``tests/rtl/tb_crossing.sv`` sweeps dith_clk's phase in 16 steps or more at N =
       4, 5 and 6, checks every code against the words written, and asserts that no
       word is written inside its read window. The flow's timing of the path comes with
       the flow.
   * - DR-19
     - A +-8 step written on the reference side straddles two reference cycles after
       the crossing, so the readings give half or less of the true gain, and the 8 to 55
       window is narrower than a band's shift.
     - Breaks the bandwidth rows and lock_time.
     - A step of 5 codes for exactly N dith_clk cycles, readings before the step and
       after it has landed, and a window of 5 to 58 codes.
     - The logic bench's ``calibration_<corner>_n<N>`` cases and the gain sweep check
       CALRES / 160 against the plant's g within 5 % and GAIN against the scaling; 12 of
       13 pass in the sign-off run of 610fad0, and ``gain_fine_0p7`` reads 6.2 % low (``logic_bench`` in
       ``signoff/pending``, :doc:`failures/calibration-rounding`). ``test-ctrl`` checks the
       step's length of exactly N dith_clk cycles at N = 4, 5 and 6. The bandwidth rows at
       every corner and N (:doc:`model_bench`).
   * - DR-20
     - Every band in the dco bench would take 900 to 1,300 core-minutes in CI.
     - The CI budget.
     - CI sweeps all 64 codes of bands 0, 1, 15 and the 500 MHz band, and codes 0 and 63
       of every band; a make target sweeps every band outside CI and its result is
       recorded.
     - Not met yet. The decks with that scope took about 37 CPU minutes a run
       (commit ab00d3e) and 27 to 36 minutes with the lines through kit buffers at
       dith_clk edges (``cauvet/dco_scope.py``, commits 2a1c890 and 7c41ce8), so the
       sign-off still sweeps one band and the fine rows stay pending
       (:doc:`failures/dco-scope-cpu-time`, :doc:`failures/dco-scope-attempt-2`,
       ``dco-bench-scope`` in the pending list). ``make dco-sweep`` runs the full-scope
       deck over every band outside CI (:doc:`dco_sweep`).
   * - DR-21
     - The jitter budget took its quantization term at slow and its TDC term at typ.
     - The jitter row at the worst corner.
     - Every term at the same corner and N from one model run, and tau at most 25 ps at
       typ.
     - The tdc bench's tau at every corner; the jitter row comes with the model bench.

Findings of the review of the lock at three corners
---------------------------------------------------

The sign-off run of the loop at three corners was repeated, its decks, logs and waveforms
were read, the ring was rerun on its own at four time steps, and the plan was reviewed
once more with the model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-22
     - The DCO alone (typ, band 8, code 27, static codes) runs at 2,808.2, 2,809.5,
       2,813.8 and 2,830.7 ps at a 2, 5, 10 and 20 ps maximum step, and the loop's
       transistor decks run at 20 ps, so the ring's period moves with the run's other
       time points and the ten-cycle run drifts after its correction.
     - Every timing figure that feeds another bench carries an unknown numerical error
       of about a fine step.
     - A step study at typ that reruns each timing bench at half its step. A bench
       that takes another's figure runs at its step or measures it again at its own.
     - The step study at typ (:doc:`step_study`). The dco bench's figures hold at
       10 ps, the TDC's tau and zero bin at 10 ps, and every figure of the loop bench's
       verdict at 20 ps (settling run 100 ps) on commit 5ce09ab. The ten-cycle run's
       slope moves by a fifth with the step and is printed as that run's slope.
   * - DR-23
     - The preset comes from a run with the modulator idle, while the dithered loop
       holds a mean code 0.5 to 0.7 codes away, so kp holds the phase about five TDC
       steps off (-102 ps in the whole transistor run against -24.5 ps in the settling
       run).
     - phase_error at slow on transistors, the lock window and lock_time.
     - The preset and the behavioural fit are taken with the modulator running, and
       lock asks the mean TDC word of the last 32 cycles to lie within one step of zero.
     - The loop bench takes the preset from two quiet runs with the modulator running,
       the second at the first one's preset with its comparisons near zero error, and
       its ten-cycle runs put the preset 0.09, 0.03 and 0.07 code below the code at
       which the closed ring stands still at typ, slow and fast (:doc:`loop_bench`).
       The first two attempts at these repairs were taken back
       (:doc:`failures/loop-fast-held-offset`, :doc:`failures/loop-repairs-attempt-2`).
       ``make loop-whole`` on commit 5ce09ab gives static phase errors of -11.9, -20.0
       and -14.0 ps at typ, slow and fast (-102.1, -121.3 and -32.2 ps on the earlier
       preset). It locks at typ and fast. At slow it drifts 13.87 ps inside the 50 ps
       zero bin and does not lock (:doc:`failures/loop-whole-slow-drift`). On commit
       65e4b4e, with the code retiming and the new wire loads, it locks at typ (-32.1 ps)
       and misses at slow and fast with a held word of about +1 (mean 1.219 and 1.156),
       the preset's error held by kp (:doc:`failures/loop-whole-held-word`,
       ``whole-run-corners`` in the pending list).
   * - DR-24
     - The ten-cycle run checks only the sign of the correction, so a proportional
       gain twice or half as large passes.
     - A factor-2 error in the loop gain goes unseen on transistors.
     - The model replays the run's own errors and the bench prints the predicted slope
       beside the measured one.
     - The ten-cycle run prints the replayed slope beside the measured one, and
       ``loop.locked`` asks them to agree within a quarter of the larger, and the
       replay to give every code the logic put on the lines, because on one synthetic
       record the held slope of a doubled kp lies within a quarter
       (``tests/test_loop_bench.py``). At typ, slow and fast the runs gave -0.122, -0.164
       and -0.114 codes a step, each equal to its replay (:doc:`loop_bench`), and in the
       sign-off run of ec2eb71 -0.126, -0.130 and -0.120, with every code replayed.
       model_agreement comes with the model bench.
   * - DR-25
     - The thermometer lines are combinational after the code flop, so at a 23-to-24
       change the f1 lines lead the f2 lines by 5.2 ps and the DCO sees code 31, and
       the lines move 420 to 490 ps after dco_out where fine1's ramps start 505 ps
       after it at band 4.
     - Phase hits of up to 8 codes when a change meets an interpolator edge.
     - Each stage's lines change from one edge, timed from the ring so that they land
       while that stage carries no edge.
     - The full-scope dco bench of commit ab00d3e printed the margins for the lock
       bands of N = 4, 5 and 6 and found changes that meet fine1 and fine2 edges
       (:doc:`failures/code-line-timing`). Two retimings with kit flops clocked from
       the ring missed band 0 at slow (fine1 -111.0 ps) and were kept out of the
       product (:doc:`failures/code-line-attempt-2`). The third takes the word as p1b
       rises and releases it as p1b falls (:doc:`code_retime`); ``--margins`` gives
       fine1 at least 19.7 ps and fine2 at least 88.1 ps in the lock bands at typ, slow
       and fast without mismatch, and the loop bench prints its own margins
       (:doc:`failures/code-line-attempt-3`). The runs with mismatch and the loop at
       slow and fast stand in the pending list as ``code-line-timing``.
   * - DR-26
     - The divider's "counts right at 900 MHz" at three corners came from a deck fixed
       to typ, run by no target, released at one safe phase and clocked from a kit
       buffer.
     - A figure without a run.
     - The divider bench takes the corner from the header, runs from a make target,
       sweeps the release of rst_n over the clock's phase and is clocked from the
       DCO's output stage with dco_out's load.
     - ``make bench-divider`` at typ, slow and fast on commit f58f563, clocked by the
       product's fine2 with the macro's loads on dco_out, fb and dith_clk: it counts right
       at 900 MHz at every corner and every release phase, and up to at least 2,500,
       1,800 and 2,400 MHz (:doc:`blocks_corners`); the divider_speed row comes with the
       model bench.
   * - DR-27
     - A gear that ends only at a sign change never ends when kp holds the error on
       the offset's side.
     - lock_corners and lock_time in the model.
     - The gear ends when abs(e) stops falling or after 10 cycles.
     - The filter, the model and the logic's Icarus test end the gear so, compared from
       the fifth sample (:doc:`failures/loop-gear-delay`); the model's settling case
       has both signs of offset against both signs of start (:doc:`model`).
   * - DR-28
     - No integral gain with 50 degrees removes a one-code offset inside the 46-cycle
       window, and the 50 degree design scaled by 5/N keeps only 47.2 degrees at N = 4
       with the missed edge.
     - The model gate of lock_corners and lock_time.
     - Remove the offset at the preset (DR-23), narrow the slow zero bin to about one
       tau (DR-12), and design the gains at N = 4 with the missed edge.
     - The gains are designed at N = 4 with the missed edge, with ki at 0.008 kp
       (:doc:`failures/loop-slow-integral`), and the preset removes the offset (DR-23).
       The slow zero bin is still 50 ps (``tdc-zero-bin``), so ki stays under the 50
       degree bound.
   * - DR-29
     - Code lines timed from dith_clk still meet fine1's ramp at N = 6 (band 2) and at
       slow (band 0).
     - DR-25's phase hits remain at 600 MHz and at slow.
     - Time the change from the ring, sized for band 0 at slow (a window of about
       165 ps).
     - As DR-25.
   * - DR-30
     - Halving every step would double the loop bench's serial chain.
     - The CI budget.
     - A bench measures what it takes again at its own step, and the loop's decks use
       KLU.
     - :doc:`cpu_time`. Every transient deck of the block benches and of the loop bench
       runs on KLU, and a transistor loop deck whose operating point fails on KLU runs
       once more on the sparse solver (:doc:`failures/loop-fast-operating-point`). The
       loop bench runs its settling chain beside its second quiet run and ten-cycle run,
       and took 1,548, 1,391 and 1,895 CPU s and 15.6, 14.1 and 21.0 minutes at typ, slow
       and fast (:doc:`loop_bench`).
   * - DR-31
     - The logic's lock flag would accept a loop held off by kp (mean TDC word 1.53).
     - lock_time is judged under two definitions.
     - The detector keeps a signed sum of the last 32 words, locked only while its
       magnitude is at most 32; the model and the loop bench use that definition.
     - The loop bench's settling run and the model's settling case judge lock by
       ``cauvet.model.lock`` (mean words 0.000, 0.000 and -0.125 at typ, slow and fast,
       :doc:`loop_bench`). The logic bench's ``held_offset`` (sign-off run of 610fad0): with kp
       holding a mean word
       of 1.47, locked stays low, and rises once ki is written.

Findings of the review of the analog corners
--------------------------------------------

The sign-off run of commit d65b9ad (schematic) was repeated in a clean clone, and its
netlists and the three corners' loop logs were read; the gain rule was checked in the
model. The figures below come from that run, or from the model where they say so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-32
     - In the ten-cycle runs every TDC word is one count above the tdc bench's transfer
       at the same error at the PFD's pins (typ: -14.2 and -6.4 ps read 1 where the zero
       bin spans -17.5 to +1.5 ps); the PFD's flops are clocked straight from a kit
       buffer and from the divider's 1.2/0.6 um inverter.
     - The static phase error and the lock flag depend on the reference's edge and the
       divider's driver.
     - Identical two-inverter input stages for ref and fb in the PFD with equal loads;
       the tdc bench with ref through the kit buffer from a slow edge and fb from the
       divider's output stage; the model's plant from that transfer.
     - In part: ``cauvet.model_blocks.tdc_transfer`` measures the PFD and TDC with ref
       through the kit buffer from an 80 ps edge and fb from the product's divider, and
       both the model bench (10 ps step) and the loop bench (its own 20 ps step) take
       their plant from it; the loop bench prints the transfer's word beside each measured
       word (``transistor_bench_words``, :doc:`loop_bench`). At typ the zero bin moves
       from -17.5 to +1.5 ps on the tdc bench to -36.7 to -12.7 ps with these drivers
       (:doc:`model_blocks`). Not built yet: the PFD's identical input stages
       (``tdc-loop-drivers`` in ``signoff/pending``).
   * - DR-33
     - The gains scaled by 4/N give 3.73 and 3.74 MHz at N = 6 at typ and slow with
       the synchroniser edge taken, under the 3.75 MHz window.
     - bandwidth_low fails at N = 6.
     - kp and ki designed for each N at 5 MHz over both outcomes with at least 50
       degrees, g0 held for each N, the calibration scaling the gains of the N in use.
     - ``design_gains`` centres the two outcomes' bandwidths on 5 MHz at the ratio in use
       and ``loop_defaults`` designs at each N (:doc:`model`); the model bench calibrates
       and takes bandwidth_low and bandwidth_high over N = 4, 5 and 6, both outcomes and
       eight dith_clk phases at every corner's own plant (:doc:`model_bench`); the model
       tests hold the design at N = 4, 5 and 6 for every plant table and a case in which
       the N = 4 design scaled to N = 6 falls short (``tests/test_model.py``).
   * - DR-34
     - fine1's line margin is 19.7 ps at slow in band 0 (the lock band of N = 6)
       without mismatch, and fine1 is not extracted.
     - A line still moving as ca starts is a phase hit of up to 8 codes.
     - Output gates switched together from complementary phases of one stage, the line
       drivers at the fine1 banks; 60 ps at slow in band 0 with mismatch.
     - Not built yet; it comes with fine1's layout (``code-line-timing`` in
       ``signoff/pending``). The dco bench's sweep runs through the retiming since
       commit bf96add, so the margins of the sign-off run cover every fine1 change of the
       swept band (schematic).
   * - DR-35
     - The transistor run at slow starts 0.315 code off its lock code and ends at
       94.1 ps, still falling; the lock figures at slow rest on a bench preset.
     - Lock and the static phase error at slow depend on a preset that the product does
       not make.
     - The calibration averages the fine code over its window and loads the integrator
       with it; lock_time from reset at every corner and N; ``make loop-whole`` at slow
       with the calibrated gains.
     - The calibration loads the integrator with the lock code from the drift of each
       pair's held word rather than with the mean code, whose released samples carry kp's
       answer to that drift (:doc:`failures/logic-bench-lock-time`); the model's
       ``lock_time_us`` from reset (:doc:`model_bench`). ``make loop-whole`` at slow with
       the calibrated gains has not been run.
   * - DR-36
     - The fifteen dco runs took 956 to 1,171 CPU s each and the loop bench 2,651,
       2,013 and 3,151 CPU s; 398 CPU minutes over 8 cores set the run's 51.5 minutes.
     - The next benches reach the 60-minute limit.
     - The dco bench within 16 CPU minutes a run, the model bench within 6 a corner,
       the sign-off within 400 CPU minutes; each loop run's CPU counted.
     - The dco bench of commit ea6f262 (:doc:`dco_bench`), 498 to 577 CPU s a run, and
       its sign-off run in :doc:`cpu_time`: 243 CPU minutes and 32.2 minutes of wall time
       in a clean clone, with each dco run's CPU and each loop bench run's. The model
       bench misses its 6 minutes: 1,556 to 1,617 CPU s a corner in the sign-off run of
       a7e1960, mostly the ring's kicks and the TDC transfer
       (:doc:`failures/ring-noise-cpu-time`, :doc:`failures/model-blocks-tdc-cost`), and
       that run took 357.7 CPU minutes and 52.9 minutes of wall time (:doc:`cpu_time`).
   * - DR-37
     - The replayed slope equals the measured one to four places at every corner,
       because the replay feeds the run's own words through the filter.
     - A DCO or TDC gain twice its bench's passes.
     - loop.model_error_pct from the transistor run's edge errors against the model's
       from the same preset and start error with the corner's measured gains; pytest
       cases in which a doubled or halved gain or tau fails it.
     - ``loop.model_error_pct`` (:doc:`loop_bench`, ``cauvet.model.step_error_pct``)
       with the bench's own fine step and PFD and TDC transfer; pytest cases on the
       recorded typ run (``tests/cases/loop_step_typ.txt``): 16.5 % as measured, 41 to
       60 % with the DCO gain or tau doubled or halved, in either order of the records,
       and a garbled record fails (``tests/test_loop_bench.py``). The row missed at slow
       until the bench took the quiet runs' period from clk_out over whole reference cycles
       and the model's DCO gain from the step at the preset
       (:doc:`failures/model-agreement-slow`, attempt 2).

Findings of the review of the logic and the model
-------------------------------------------------

Each case was worked in the RTL under the logic bench with the plant placed so that a band's
lock code sits at a chosen value. The model bench, which varies the start phase at one lock code
for each N, does not reach them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-38
     - Fast, N = 4, lock code 12.5 in band 12, the DCO's first edge 14/32 of a reference
       period after en: the band hops between 11 and 12 for 15 us, because the end test
       reads y, which the widened proportional kick holds at an end.
     - Blocks lock_time at some lock codes.
     - The end test reads the integrator at 0 or its top word, in the RTL and the
       start-up model.
     - ``cauvet_seq`` and ``cauvet.startup`` read the integrator (:doc:`ctrl`). Leaving
       saturated samples out of the run of 16 as well made the start-up model's worst lock
       time 17.6 us, so every sample counts
       (:doc:`failures/band-move-saturated-samples`). The logic bench's ``hop_n4_<code>``
       cases, of which the old sequencer failed the two found in the RTL, and
       ``tests/test_startup.py``. The model bench's sweep over lock codes is not built yet.
   * - DR-39
     - Fast, N = 5, lock code 5.1 in band 9: the -5 step clips and cal_fail is set on a
       healthy part, because the window is judged on one sample of y.
     - Breaks the bandwidth rows for parts whose lock code lies near a window edge.
     - The window 5.25 to 57.75 codes on the integrator, in both.
     - ``cauvet_seq`` and ``cauvet.startup``; the logic bench's ``window_<code>`` cases at
       4.9, 5.0, 5.1, 5.2 and 57.9, which the old sequencer failed with cal_fail set, and
       ``tests/test_startup.py``. ``window_5p2`` misses on the calibration's rounding, not
       on the window (``logic_bench`` in ``signoff/pending``).
   * - DR-40
     - Slow, N = 5, lock code 0.75 in band 2: locked rises while the next 32 cycles drift
       11.3 ps with every word 0, because the loop is open inside the TDC's zero bin.
     - Blocks lock_time at slow on the corner's own plant.
     - A mid-rise decode in the RTL and the model, ki back to its 50 degree design, the
       detector and the calibration in half steps, the tdc bench showing the sign over the
       zero bin.
     - Not built yet. The start-up model's sweep over lock codes on the recorded slow
       plant still misses 24 of 1,200 starts at codes 0.75 and 40.0
       (:doc:`failures/band-move-saturated-samples`).
   * - DR-41
     - Typ, N = 5, locked, then FINE overridden 10 codes off: locked stays 1 for 200 cycles.
     - Breaks a mode.
     - An override of FINE or BAND holds locked low as hold does, and the detector restarts
       on release.
     - ``cauvet_ctrl`` runs the detector only in track with neither override set
       (:doc:`ctrl`); the logic bench's ``fine_override_track``, which the old logic
       failed.
   * - DR-42
     - BAND written to 6 while locked in band 5: the coarse lines move with en high.
     - Minor: a register write in track can glitch the ring.
     - The override's band change through the en-low move sequence.
     - ``cauvet_seq`` moves to a new override band by the band move's sequence and returns
       to acquire (:doc:`ctrl`); the logic bench's ``band_write_track``, which the old
       logic failed, and the check of ``en`` at every band change in the cases that start
       from reset.
   * - DR-43
     - The model bench took 1,475 to 1,569 CPU s a corner in the sign-off run of d1def8a,
       so two circuit faults on model rows would take the sign-off to about 500 CPU
       minutes.
     - The circuit faults cannot be built within the CPU budget.
     - The model bench within 6 CPU minutes a corner, each cut compared once with the full
       run at typ.
     - Partly built. Two cuts of the ring's runs, each compared with the whole bench at typ
       (:doc:`model_bench`, :doc:`cpu_time`), took the bench from 1,400 to about 1,000 CPU s
       at typ at equal load; three more moved figures and were taken back. The 6 minutes are
       not reached, so the circuit faults are not built (``fault-circuit-model`` in
       ``signoff/pending``).

Found by the benches
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - drift
     - Temperature and supply move the ring up to 29 % after lock; past a band's end lock is
       lost.
     - Breaks lock in use.
     - Track band steps with en high.
     - :doc:`drift_bench`, row ``drift_lock``.
