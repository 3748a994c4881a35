Logic bench
===========

The logic bench runs the control logic ``cauvet_ctrl`` (:doc:`ctrl`) in Icarus under cocotb,
with the model's plant (``cauvet/plant.py``) closing the loop around it in Python. Every case
starts the logic from reset, drives it through APB as software would, and judges itself against
limits counted in reference cycles. The bench also runs the Icarus reset test of
``mk/logic.mk`` (``test-reset``) and counts it as one case. It is run from the project root as
``build/venv/bin/python -m cauvet.logic_bench``, and ``--cases NAME,NAME`` runs the named cases
alone (``reset`` names the reset test). The bench works in ``$SIGNOFF_DIR``, or in
``build/runs/logic`` without it. Every case is deterministic, because the plant has no noise,
the cases draw no random numbers and cocotb's seed is fixed.

Plant
-----

Time is kept in picoseconds as floating point, and events are placed on Icarus's 1 fs grid.

.. list-table::
   :header-rows: 1

   * - Block
     - Model
   * - reference
     - 100 MHz on ``ref_clk`` from cocotb's clock, rising edges at whole 10 ns from the start of
       each case
   * - DCO
     - while ``en`` is high, a rising edge every ``Dco.period(band_of(c), code_of(f1a, f2))``,
       read from the logic's outputs at each edge. When ``en`` rises, the first edge comes
       the case's first-edge delay (0 unless given) and ``RESTART_PERIODS`` periods later, as
       ``dco_phase`` places it in the start-up model. An edge due while ``en`` is low is dropped and the
       DCO stops until ``en`` rises again. A code outside 0 to 63 or a line that is not a
       thermometer code stops the case with an error
   * - divider
     - ``fb`` rises at every N-th DCO edge, with N read from ``n`` at each rise, and falls at the
       (N div 2)-th edge after it. ``dith_clk`` toggles at every DCO edge, delayed by the case's
       ``dith_clk`` delay (0 unless swept). The count holds while the DCO is stopped
   * - PFD and TDC
     - ``plant.Pfd`` with the case's TDC (``Case.tdc``), fed with the reference's and ``fb``'s
       rising edges and cleared while ``clr`` is high. ``q`` and ``sign`` take
       ``Pfd.taps()`` when a comparison completes, at the later of its two edges
   * - phase error
     - ``fb`` minus reference of each reference cycle, from the recorded edges
       (``phase_errors`` in ``cauvet/logic_bench.py``). A reference edge owns the ``fb`` edges
       within half a period of it, and one that owns none or two reads NaN, a slip, which
       fails lock

With no ``dith_clk`` delay, the code lines are read after the ``dith_clk`` edge made at the same
DCO edge has acted, so the period that starts at a ``dith_clk`` edge runs at the code that edge
set, as in ``model.simulate``. With a delay, the code set at that edge first times the period that
starts at the next DCO edge. ``clr`` changes on falling reference edges only, so the PFD reads it
at each of its own edges.

Lock is judged on the phase by ``measure.lock`` (every error of 32 cycles within ±150 ps and the
means of their halves within 10 ps) and on the logic's ``locked`` output. The TDC words that the
PFD sends in the same cycles give the mean word of DR-31.

Each case takes one of the plants recorded in ``tests/cases`` (``plant.read_case``), moved where
the case asks. A placed plant keeps the corner's steps and sets t0 so that a given band and code
give T/N.

.. list-table:: Recorded plants
   :header-rows: 1

   * - Corner
     - t0 (ps)
     - Coarse step (ps)
     - Fine step (ps)
     - τ (ps)
     - Zero bin (ps)
   * - typ
     - 959.35
     - 190.16
     - 4.5625
     - 18.861
     - -36.71 to -12.70
   * - slow
     - 1,343.74
     - 273.70
     - 6.3286
     - 27.175
     - -53.39 to -17.39
   * - fast
     - 703.39
     - 138.36
     - 3.3478
     - 13.542
     - none

The band search counts ``fb`` edges over 16 samples at code 32, and the count is within one edge
of the true one. Where a case needs the search to take a given band, its plant gives that band a
count of 16.2 or more and the next slower band 14.95 or less (``count_first`` and
``count_next``), so that neither outcome depends on the phase. The case checks this before it
runs.

Bench preset
------------

A preset sets BAND's and FINE's overrides at the lock band and code, writes GAIN (unless the
case keeps the design gains) and sets skip_cal, and waits until STATUS reads acquire. With the
frequency exact, the phase error stays where the DCO started, anywhere within half a reference
period, and a release from there first runs through the saturated acquisition. The bench
therefore walks the phase to the case's start with FINE: it reads the phase error from the
recorded edges, holds FINE off the lock code for the cycles that move the phase by the error
(at most 8 codes), writes the lock code again and repeats until the error lies within 10 ps of
the start. The phase reached is printed as ``preset_phase_ps``. FINE is then written without
its override, which releases the loop (:doc:`failures/logic-bench-preset-phase`). An override
holds ``locked`` low, so BAND is written without its override once STATUS reads calibrate or
track. It is kept until then because acquisition would otherwise move a preset near an end of the
band.

Every change of the coarse lines ``c`` is recorded with the level of ``en`` in the same time
step, after every process has run. The cases that check the start-up, and ``band_write_track``,
require ``en`` low at every change.

Cases
-----

The time limits count reference cycles from the release of ``rst_n``, 1,000 (10 us) for a start
from reset. A case that runs past its limit fails there. cocotb's own time-out of 60 us of
simulated time only guards against a case that hangs.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Case
     - What it shows
     - Pass rule
   * - ``cold_<corner>_n<N>``, 9 cases
     - start from reset at typ, slow and fast and N = 4, 5 and 6, with the reset values and
       n_div written for N = 4 and 6
     - GAIN reads the design gains of N in the band search; ``locked`` rises within 10 us; the
       32 cycles after it pass ``measure.lock`` and ``locked`` stays high through them;
       cal_done high, cal_fail and search_fail low; ``bias_en`` never falls; every drop of
       ``en`` lasts one reference cycle and the band changes only with ``en`` low; codes within
       0 to 63. ``band`` and ``g_error_pct`` are printed
   * - ``model_<corner>_n5``, 3 cases
     - the start from reset of ``cold_<corner>_n5`` on the RTL and on the start-up model
       (``cauvet.startup.run``) with the same plant. N = 5 alone is compared, because the
       other ratios are written during power-up, so the bench's divider counts by 5 for the
       first cycles and the model's does not
     - the RTL's lock as in the cold starts; the model locks in the same band, with CALRES
       within 5 % of the RTL's and the rise of ``locked`` within 0.3 us of it
   * - ``band_one_off`` (DR-2)
     - slow plant with a coarse step of 51.5 fine steps, placed at band 1, code 64.5, N = 6. The
       search takes band 1, whose code at lock lies above 63, so acquisition must move to band 2
       (lock code 13.0) and shift the integrator
     - the search's bands run 15 down to 1 and the loop ends in band 2 with no other move;
       the move shifts the filter's integrator by the band step against the band's
       direction, within the move sample's own update of a quarter code
       (``moved_codes``); lock, STATUS, ``bias_en`` and ``en`` as in the cold starts
   * - ``band0_short`` (DR-17)
     - slow plant placed at band 0, code 12.0, N = 6, so that band 0 counts 14.87 edges at code 32
     - the search runs 15 down to 0 and takes band 0 with no move; lock, STATUS (search_fail
       low), ``bias_en`` and ``en`` as in the cold starts
   * - ``code_near_end`` (DR-4)
     - slow plant with a coarse step of 48.5 fine steps, placed at band 1, code 60.0, N = 6. The
       loop acquires at code 60, outside 5.25 to 57.75, and must move to band 2 (code 11.5) before
       the calibration
     - bands 15 down to 1, then 2, with the integrator's shift as in ``band_one_off``; lock,
       STATUS (cal_fail low), ``bias_en`` and ``en`` as in the cold starts
   * - ``hop_n4_<code>``, 4 cases (DR-38)
     - fast, N = 4, lock code 12.5, 4.75, 14.0 and 12.75 in band 12, the DCO's first edge 14, 22,
       14 and 12 32nds of a reference period after ``en``. With the band's end read on ``y``
       the start-up model hopped between bands 11 and 12 at the first two, and the RTL at the
       last two (it never locked at 14.0)
     - lock as in the cold starts with at most two band moves in acquisition
       (``band_moves``); STATUS, ``bias_en``, ``en`` and codes as in the cold starts; then
       CALRES and GAIN as in the calibration cases
   * - ``window_<code>``, 5 cases (DR-39)
     - fast, N = 5, lock code 4.9, 5.0, 5.1 and 5.2 in band 9, and typ, N = 6, lock code 57.9 in
       band 3, each with the first edge at which a calibration window on ``y`` clipped the step
       and set cal_fail
     - as ``hop_n4_<code>``, cal_fail low
   * - ``calibration_<corner>_n<N>``, 9 cases (DR-19)
     - the calibration at every corner and ratio from a start from reset
     - cal_done within 10 us with cal_fail low; CALRES / 160 within 5 % of N ΔT / τ; GAIN equal
       to (kp0 G0 + G/2) / G and (ki0 G0 + G/2) / G from CALRES, clamped to 1 to 255
   * - ``cal_fail``
     - typ plant with τ four times larger (g = 0.30 at N = 5, 0.23 g0)
     - cal_done within 10 us with cal_fail set; CALRES outside 0.4 to 2.5 G0; GAIN reads the
       design gains 33 and 4; ``locked`` rises within 20 us and the 32 cycles after it pass
       ``measure.lock``
   * - ``relock``
     - typ, N = 5, from the bench preset with the design gains and the calibration on. Once
       locked, the DCO stops for 3.37 reference periods, which puts the feedback edge 3.7 ns late
     - ``locked`` falls within 20 cycles; lost reads 1 and the state acquire or calibrate;
       ``locked`` rises again within 10 us with the lock definition; lost still reads 1, a
       write of 0 leaves it, a write of 1 clears it and ``locked`` stays high; a write of
       0xffef changes no STATUS field; GAIN follows the new CALRES. ``relock_us`` is the time
       from the fall of ``locked`` to its rise
   * - ``sweep_n<N>_d<k>``, 24 cases
     - typ, start from reset with ``dith_clk`` delayed by k/8 of T/N against the DCO edge,
       k = 0 to 7, at N = 4, 5 and 6
     - ``locked`` within 10 us with the lock definition, held for 200 cycles with the lock
       definition also over the last 32 of them; lost and cal_fail low, cal_done high; codes
       within 0 to 63
   * - ``registers``
     - reset value of every register; writes and reads of every writable field of CTRL, BAND,
       FINE, GAIN and LOCKCFG with all ones, all zeros and mixed patterns; CALRES and ID under
       writes; STATUS under writes with the block off; the block off (``bias_en``, ``en`` low,
       ``clr`` high, band 15); ``n`` and ``bypass`` from CTRL; restart and a change of n_div
       from acquire
     - every read as :doc:`ctrl` gives it; unused bits read 0; restart reads 0; the state
       reads band search after a restart and after a change of n_div
   * - ``bench_preset``
     - the bench preset at typ, N = 5, with the design gains written and the loop released
       10 TDC steps late, as the loop bench starts
     - ``locked`` within 150 cycles of the release, with the lock definition;
       the lock definition also over cycles 15 to 46 after the release (the 46-cycle settling
       of the plan); no band but the override; state track with cal_done low; GAIN reads the
       written gains. ``preset_lock_cycles`` counts from the release
   * - ``fine_override_track`` (DR-41)
     - typ, N = 5, locked from reset, then FINE written with its override 10 codes above the
       word in use
     - ``locked`` falls within 2 cycles and stays low for 200 cycles, with STATUS reading track
       and locked low; once FINE is written without its override, ``locked`` rises again
       within 10 us with the lock definition. ``override_saturated_words`` counts the
       saturated words among the last 50 of the override
   * - ``band_write_track`` (DR-42)
     - typ, N = 5, locked from reset, then BAND written with its override at the next slower
       band
     - BAND reads the new band within 4 cycles, the coarse lines change only with ``en`` low
       and ``en`` is high again; ``locked`` stays low for 200 cycles; once BAND is written
       without its override, acquisition returns to the lock band and ``locked`` rises within
       10 us with the lock definition; ``bias_en`` and ``en`` as in the cold starts
   * - ``band_override``
     - BAND overridden at 15 after reset, at typ, N = 5, where no code reaches 500 MHz
     - for 200 cycles the DCO runs in band 15 alone, the code runs down to 0, the state stays
       acquire, search_fail and ``locked`` stay low, and BAND reads the override
   * - ``modes``
     - hold, dither and bypass from lock after the bench preset, typ, N = 5
     - in hold the state reads 6, ``locked`` is low and FINE does not move; in hold the DCO runs
       at two neighbouring codes with the dither on and at the lower of them alone with it off;
       back in normal mode ``locked`` rises within 150 cycles with the lock definition; ``bypass``
       follows mode bypass
   * - ``held_offset`` (DR-31)
     - bench preset at typ, N = 5, 0.19 code over the lock code, GAIN written with kp 33 and
       ki 0, so that kp holds the offset at a TDC word near 1.5, within the lock window of 2
     - ``locked`` stays low for 200 cycles while the mean word of the last 32 (``held_mean_word``)
       is over 1 and their phase lies within ±150 ps; with ki 4 written, ``locked`` rises within
       400 cycles with the lock definition
   * - ``end_loss``, ``drift_loss``
     - typ, N = 5, bench preset at band 15, code 61.0, where no slower band is left for a track
       step, then the plant's period falls 0.001 (``end_loss``) or 0.004 (``drift_loss``) fine
       steps each cycle, so that the lock code climbs past 63 while the loop follows. At 0.004
       the proportional term holds ``y`` at 63 while the integrator is still short of its end and
       the phase runs away
     - ``locked`` falls within 4,000 or 1,000 cycles of the start of the drift with the code at
       63; the four words before the fall are all unsaturated for ``end_loss`` (the loss comes
       from the integrator held at its end) and all saturated for ``drift_loss``; lost set and
       the state acquire. ``loss_cycles`` counts from the start of the drift
   * - ``track_step_up``, ``track_step_down``
     - typ, N = 5, bench preset at band 5, code 61.0 (up) or 3.0 (down), then the lock code
       moves 0.001 fine steps each cycle past the band's end
     - within 1,500 cycles the band steps by one with en high and no drop of en, ``locked``
       stays high, the TDC never saturates, the last 32 cycles meet the lock definition, STATUS
       reads locked in track with lost clear, and BAND reads the new band. ``step_cycles``
       counts from the start of the drift to the step and ``step_worst_ps`` is the largest phase
       error after it
   * - ``search_fail``
     - typ plant with t0 at 2,150 ps, so that band 0 at code 0 runs under 500 MHz
     - search_fail rises within 10 us with the state acquire and ``locked`` low, and stays set
       50 cycles later
   * - ``gain_<quantity>_<scale>``, 4 cases
     - typ, N = 5, with the fine step (and the coarse step with it, t0 keeping the lock at band
       5, code 19.7) or τ scaled by 0.7 and 1.4, g from 0.85 to 1.73
     - ``locked`` within 10 us with the lock definition, cal_done high and cal_fail low, and
       CALRES and GAIN as in the calibration cases
   * - ``reset``
     - ``make -f mk/logic.mk test-reset`` in the run folder
     - the log ends with ``reset test: 0 failures`` and make succeeds

Output
------

Every line on standard output is a figure, ``name = number``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``case_<name>``
     - 0 when the case passed, 1 when it failed
   * - ``failures``, ``cases``
     - failed cases and cases run, the reset test included
   * - ``cpu_s``
     - user and system CPU time of the bench and every process it started
   * - ``lock_us_<name>``
     - time from the release of ``rst_n`` to the rise of ``locked``
   * - ``late_lock_us_<name>``
     - the rise of ``locked`` in the 500 cycles after a case's limit, printed when a case missed it
   * - ``phase_ps_<name>``, ``worst_ps_<name>``, ``drift_ps_<name>``
     - mean, largest magnitude and drift between halves of the phase error over the 32 cycles
       after ``locked`` rose
   * - ``calres_<name>``, ``kp_<name>``, ``ki_<name>``
     - CALRES and the gains read from GAIN after the calibration
   * - ``g_plant_<name>``, ``g_cal_<name>``, ``g_error_pct_<name>``
     - the plant's g = N ΔT / τ, CALRES / 160 and its error
   * - ``code_low_<name>``, ``code_high_<name>``
     - the lowest and highest fine code the DCO ran at
   * - ``cycles_<name>``
     - reference cycles the case ran from the release of ``rst_n``

Other figures belong to one case, and the case table names the main ones.

.. list-table:: Run folder
   :header-rows: 1

   * - File
     - Contents
   * - ``sim/``
     - the Icarus build of every file in ``rtl/`` with ``cauvet_ctrl`` as its root
   * - ``build.log``, ``sim.log``
     - the compiler's output and cocotb's log, with a traceback for every failed case
   * - ``results.xml``
     - cocotb's result of each case, from which the bench reads pass and fail
   * - ``figures.jsonl``
     - the figures of each case, one line of JSON a case
   * - ``progress.txt``
     - the start and end of each case, which the bench copies to its standard error as it runs
   * - ``reset/``, ``reset.log``
     - the reset test's build and log, and make's output

The bench exits non-zero when the logic does not build, the simulation stops, or a result
cannot be read. A failed case is a printed failure, not an error.

Results
-------

The tables give the last run of the logic bench on the RTL of ``rtl/`` with the model's plant,
``make logic-bench`` on a work tree on top of commit d1def8a with the logic and the bench of
this page, 71 of its 74 cases passed; the rows of ``end_loss``, ``drift_loss`` and the two
track step cases come from ``make logic-bench`` on commit c5b69d2, in which 73 of the 76 cases
passed (the same three failures). Lock times count from the release of ``rst_n``. The cases
that start from the bench preset give their own times instead.

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 60

   * - Case
     - Result
     - Lock (us)
     - Figures
   * - ``cold_typ_n4``
     - pass
     - 4.922
     - band 7; phase -32.1, worst 37.8, drift 2.44 ps; g error -1.2 %; kp 41, ki 5
   * - ``cold_typ_n5``
     - pass
     - 5.182
     - band 5; phase -32.2, worst 36.8, drift 0.22 ps; g error -0.8 %; kp 35, ki 4
   * - ``cold_typ_n6``
     - pass
     - 5.062
     - band 3; phase -28.2, worst 34.2, drift 0.26 ps; g error -0.1 %; kp 30, ki 4
   * - ``cold_slow_n4``
     - pass
     - 5.932
     - band 3; phase -48.5, worst 59.6, drift 2.61 ps; g error +2.0 %; kp 41, ki 6
   * - ``cold_slow_n5``
     - pass
     - 5.912
     - band 2; phase -49.8, worst 57.4, drift 0.54 ps; g error -1.2 %; kp 37, ki 4
   * - ``cold_slow_n6``
     - pass
     - 6.662
     - band 0; phase -27.0, worst 34.2, drift 3.64 ps; g error -0.7 %; kp 32, ki 4
   * - ``cold_fast_n4``
     - pass
     - 3.672
     - band 12; phase -1.0, worst 8.3, drift 0.29 ps; g error +1.1 %; kp 39, ki 5
   * - ``cold_fast_n5``
     - pass
     - 4.512
     - band 9; phase 0.4, worst 5.0, drift 0.18 ps; g error +2.1 %; kp 34, ki 4
   * - ``cold_fast_n6``
     - pass
     - 4.792
     - band 6; phase -0.6, worst 9.3, drift 1.9 ps; g error -0.6 %; kp 30, ki 4
   * - ``model_typ_n5``
     - pass
     - 5.182
     - phase -32.2, worst 36.9, drift 0.22 ps; model: lock 5.185 us, band 5, CALRES 192 (RTL 192); kp 35, ki 4
   * - ``model_slow_n5``
     - pass
     - 5.912
     - phase -49.8, worst 57.4, drift 0.54 ps; model: lock 5.915 us, band 2, CALRES 184 (RTL 184); kp 37, ki 4
   * - ``model_fast_n5``
     - pass
     - 4.512
     - phase 0.4, worst 5.0, drift 0.18 ps; model: lock 4.515 us, band 9, CALRES 202 (RTL 202); kp 34, ki 4
   * - ``band_one_off``
     - pass
     - 7.742
     - phase -27.8, worst 29.4, drift 0.0 ps; integrator moved -43.5 codes; kp 32, ki 4
   * - ``band0_short``
     - pass
     - 6.752
     - phase -26.8, worst 35.5, drift 7.91 ps; kp 32, ki 4
   * - ``code_near_end``
     - pass
     - 7.832
     - phase -28.1, worst 34.8, drift 5.54 ps; integrator moved -43.5 codes; kp 32, ki 4
   * - ``hop_n4_12p5``
     - pass
     - 4.292
     - band 11; phase -0.4, worst 6.5, drift 1.15 ps; 0 band moves; g 0.9889, CALRES/160 0.9875; g error -0.1 %; kp 40, ki 5
   * - ``hop_n4_4p75``
     - pass
     - 4.052
     - band 11; phase -0.6, worst 6.4, drift 0.11 ps; 0 band moves; g 0.9889, CALRES/160 0.9812; g error -0.8 %; kp 40, ki 5
   * - ``hop_n4_14p0``
     - pass
     - 4.402
     - band 11; phase 0.3, worst 6.6, drift 0.11 ps; 0 band moves; g 0.9889, CALRES/160 1.0188; g error +3.0 %; kp 39, ki 5
   * - ``hop_n4_12p75``
     - pass
     - 4.262
     - band 11; phase 0.0, worst 7.0, drift 1.15 ps; 0 band moves; g 0.9889, CALRES/160 0.9812; g error -0.8 %; kp 40, ki 5
   * - ``window_4p9``
     - pass
     - 5.442
     - band 8; phase -0.1, worst 6.5, drift 0.49 ps; 1 band moves; g 1.2361, CALRES/160 1.2875; g error +4.2 %; kp 33, ki 4
   * - ``window_5p0``
     - pass
     - 5.442
     - band 8; phase -0.2, worst 9.6, drift 1.75 ps; 1 band moves; g 1.2361, CALRES/160 1.225; g error -0.9 %; kp 35, ki 4
   * - ``window_5p1``
     - pass
     - 5.422
     - band 8; phase 0.9, worst 5.3, drift 1.33 ps; 1 band moves; g 1.2361, CALRES/160 1.2875; g error +4.2 %; kp 33, ki 4
   * - ``window_5p2``
     - fail
     - 5.442
     - band 8; phase -0.1, worst 7.3, drift 0.55 ps; 1 band moves; g 1.2361, CALRES/160 1.3; g error +5.2 %; kp 33, ki 4
   * - ``window_57p9``
     - pass
     - 6.972
     - band 4; phase -27.0, worst 33.1, drift 3.31 ps; 1 band moves; g 1.4514, CALRES/160 1.4312; g error -1.4 %; kp 31, ki 4
   * - ``calibration_typ_n4``
     - pass
     - 
     - g 0.9676, CALRES/160 0.9563; g error -1.2 %; kp 41, ki 5
   * - ``calibration_typ_n5``
     - pass
     - 
     - g 1.2095, CALRES/160 1.2; g error -0.8 %; kp 35, ki 4
   * - ``calibration_typ_n6``
     - pass
     - 
     - g 1.4514, CALRES/160 1.45; g error -0.1 %; kp 30, ki 4
   * - ``calibration_slow_n4``
     - pass
     - 
     - g 0.9315, CALRES/160 0.95; g error +2.0 %; kp 41, ki 6
   * - ``calibration_slow_n5``
     - pass
     - 
     - g 1.1644, CALRES/160 1.15; g error -1.2 %; kp 37, ki 4
   * - ``calibration_slow_n6``
     - pass
     - 
     - g 1.3973, CALRES/160 1.3875; g error -0.7 %; kp 32, ki 4
   * - ``calibration_fast_n4``
     - pass
     - 
     - g 0.9889, CALRES/160 1.0; g error +1.1 %; kp 39, ki 5
   * - ``calibration_fast_n5``
     - pass
     - 
     - g 1.2361, CALRES/160 1.2625; g error +2.1 %; kp 34, ki 4
   * - ``calibration_fast_n6``
     - pass
     - 
     - g 1.4833, CALRES/160 1.475; g error -0.6 %; kp 30, ki 4
   * - ``cal_fail``
     - fail
     - 7.212
     - phase 23.2, worst 43.0, drift 18.6 ps; kp 33, ki 4
   * - ``relock``
     - pass
     - 5.522
     - phase -16.8, worst 21.1, drift 1.21 ps; relock 2.3 us after the release or loss; kp 36, ki 4
   * - ``registers``
     - pass
     - 
     -
   * - ``bench_preset``
     - pass
     - 1.792
     - phase -35.7, worst 42.0, drift 0.07 ps
   * - ``band_override``
     - pass
     - 
     -
   * - ``modes``
     - pass
     - 2.642
     - phase -12.4, worst 18.1, drift 0.07 ps
   * - ``fine_override_track``
     - pass
     - 10.262
     - phase -31.8, worst 36.2, drift 0.92 ps; relock 2.65 us after the release or loss; 47 of the last 50 words saturated in the override
   * - ``band_write_track``
     - pass
     - 10.842
     - phase -33.7, worst 38.9, drift 2.21 ps; relock 3.2 us after the release or loss
   * - ``held_offset``
     - pass
     - 5.162
     - phase -12.0, worst 17.8, drift 0.35 ps; mean word 1.5 with ki 0; locked 308 cycles after ki was written
   * - ``end_loss``
     - pass
     - 1.332
     - phase -35.1, worst 41.6, drift 0.29 ps; loss 2183 cycles into the drift
   * - ``drift_loss``
     - pass
     - 1.332
     - phase -35.1, worst 41.6, drift 0.29 ps; loss 611 cycles into the drift
   * - ``track_step_up``
     - pass
     - 1.332
     - phase -35.1, worst 41.6, drift 0.29 ps; band 5 to 6 with en high 630 cycles into the drift, phase error after it at most 161.9 ps
   * - ``track_step_down``
     - pass
     - 1.302
     - phase -10.6, worst 13.2, drift 0.57 ps; band 5 to 4 with en high 1130 cycles into the drift, phase error after it at most 111.8 ps
   * - ``search_fail``
     - pass
     - 
     -
   * - ``gain_fine_0p7``
     - fail
     - 5.132
     - phase -14.2, worst 18.6, drift 0.25 ps; g 0.8467, CALRES/160 0.7937; g error -6.2 %; kp 54, ki 6
   * - ``gain_fine_1p4``
     - pass
     - 5.232
     - phase -16.1, worst 22.3, drift 0.89 ps; g 1.6933, CALRES/160 1.6625; g error -1.8 %; kp 26, ki 3
   * - ``gain_tau_0p7``
     - pass
     - 5.182
     - phase -33.5, worst 39.9, drift 1.21 ps; g 1.7279, CALRES/160 1.6812; g error -2.7 %; kp 25, ki 3
   * - ``gain_tau_1p4``
     - pass
     - 5.122
     - phase -15.7, worst 22.9, drift 1.49 ps; g 0.8639, CALRES/160 0.8625; g error -0.2 %; kp 49, ki 6
   * - ``reset``
     - pass
     - 
     -

.. list-table:: Crossing sweep, lock time (us) at each dith_clk delay in eighths of T/N
   :header-rows: 1

   * - N
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - Worst phase (ps)
   * - 4
     - 4.922
     - 4.852
     - 4.882
     - 4.862
     - 4.852
     - 4.852
     - 4.852
     - 4.852
     - 37.2 to 40.2
   * - 5
     - 5.182
     - 5.152
     - 5.122
     - 5.102
     - 5.102
     - 5.102
     - 5.102
     - 5.102
     - 31.1 to 39.0
   * - 6
     - 5.062
     - 5.072
     - 5.072
     - 4.972
     - 4.972
     - 4.972
     - 5.012
     - 5.012
     - 24.7 to 34.2

Every start from reset of the recorded plants locks within 3.67 to 7.83 us, against 10 us, and
the crossing's phase moves the lock time by 0.1 us at most. The start-up model agrees with the
RTL at N = 5 at every corner: the same band and CALRES, and lock 3 ns later, the half reference
period by which the model's first sample and the bench's release differ. The lock-code cases
all lock with at most one band move. Judged on the integrator, a band's end is reached later than
on ``y``, so ``band_one_off`` and ``code_near_end`` lock about 1 us later than with the end test on
``y`` (6.69 and 6.54 us). The three failures are these.

* ``gain_fine_0p7``: CALRES / 160 reads g 6.2 % low (127 against 135.5), over DR-19's 5 %. Each
  reading difference is about 8.5 TDC steps here, and the readings of every pair fall at the
  same phases, so their rounding adds up rather than averaging out
  (:doc:`failures/calibration-rounding`).
* ``window_5p2``: the loop moves to band 8 and calibrates there, and CALRES / 160 reads g 5.2 %
  high, by the same rounding. The fast plant's TDC has no zero bin, and on that plant 79 of 208
  starts at N = 4 with lock codes of 3.5 to 14.0 in band 12 and 16 first-edge delays read g more
  than 5 % off, up to 12.5 % (a hand run of the bench's lock-code case on the working tree). The
  cases kept in the bench are those at which a fault was found.
* ``cal_fail``: with τ four times larger, cal_fail is set and GAIN keeps the design gains as it
  should, and ``locked`` rises at 7.21 us, but the 32 cycles after it drift 18.6 ps between
  their halves (worst 43 ps), over the lock definition's 10 ps. The lock window of 2 TDC steps
  spans about ±150 ps at this τ, and the sum bound about one step, so the detector cannot see a
  drift of that size. The phase meets the definition 32 cycles later and holds it.

The bench takes no corner of its own, and no plant has been recorded at the crossings of the
specification's ranges, so it was not run there; the model bench's start-ups cover the crossings
(:doc:`model_bench`).

The first logic missed the 10 us limit in 21 cases (:doc:`failures/logic-bench-lock-time`).

CPU time
--------

The last run took 22.4 CPU seconds (``cpu_s``, user and system time of the bench and every
process it started), against the plan's budget of 2 CPU minutes. Most of it is the start of
Python in the bench and in the simulator (:doc:`failures/logic-bench-assertion-rewrite`).
