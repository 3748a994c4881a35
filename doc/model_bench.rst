Model bench
===========

The model bench (``cauvet.model_bench``, bench ``model`` in ``signoff/cauvet.toml``) measures
Cauvet's blocks at one corner through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and then
runs the loop model (:doc:`model`) on those figures alone. It prints ``model.bw_min_mhz``,
``model.bw_max_mhz``, ``model.lock_time_us``, ``model.jitter_rms_ps`` and
``model.divider_fmax_mhz``. A hand run at one
corner is ``make model CORNER=slow``, and ``--plot`` draws the phase noise by source at the
worst ratio.

Block runs
----------

Three chains run at once, one ngspice process each.

.. list-table::
   :header-rows: 1

   * - Chain
     - Runs
     - Figures taken by the model
   * - DCO and ring noise
     - ``model_blocks.dco_points`` (two DCO runs at the dco bench's step), then
       ``ring_noise.dco_noise`` at the 500 MHz lock point with 10 kicks a node, 1.1 periods
       apart, and 10 phases of the cycle (:doc:`ring_noise`)
     - band, lock code and fine step at 400, 500 and 600 MHz; the ring's white period
       jitter and flicker coefficient
   * - PFD and TDC
     - ``model_blocks.tdc_transfer`` with the loop's drivers at a 10 ps step
     - the transfer table (delay at the PFD's pins, count, sign) and its tau
   * - divider
     - ``model_blocks.divider_fmax``, one chirp a ratio
     - the highest clock at which N = 4, 5 and 6 count right

The model reads the TDC through the measured table (the nearest row), never through a
formula, and the loop gain of ratio N is g = N fine_step / tau with the fine step at that
ratio's lock point.

Calibration and bandwidth
-------------------------

The gain registers reset to ``loop_defaults`` at the design plant (``DESIGN_TAU`` and
``DESIGN_FINE_STEP`` in ``cauvet/model.py``, the typ corner's block figures), whose gain
product g0 is held for each ratio. At each ratio the bench runs the model's calibration
(``model.calibrate``) on the measured plant at eight dith_clk phases, with the filter held at
the lock code, and scales the registers by g0 over the measured g. The closed-loop -3 dB
bandwidth of the linear loop with the corner's own g and the calibrated registers is then
taken at both synchroniser outcomes, and ``bw_min_mhz`` and ``bw_max_mhz`` are the lowest and
highest over the three ratios, both outcomes and the eight phases. The bench prints each
ratio's g, g0, reset and calibrated gains, the calibration's readings of g, any cal_fail,
and each outcome's bandwidth range and least phase margin.

Start-up and lock time
----------------------

The start-up model (``cauvet.startup``, :doc:`model`) runs the logic from reset on the corner's
DCO and TDC. The DCO is the measured bands' periods with straight lines between their measured
codes, and in every other band the least-squares line T = t0 + band S + code ΔT through all the
measured periods (``dco_line_*``). The TDC is the measured table, saturated beyond it. At each
ratio the bench starts the logic 64 times: 8 DCO start phases against the reference, 4 dith_clk
delays behind their DCO edge and both synchroniser outcomes, each for up to 2,000 reference
cycles. ``lock_time_n<N>_us`` is the slowest start's time from reset to the rise of ``locked``,
a start that does not lock or whose next 32 cycles miss ``measure.lock`` counting as the whole
20 us, and ``lock_time_us`` is the largest over N. The bench also prints the median, the starts
that did not lock, those with cal_fail, and the range of CALRES / 160.

``bw_start_min_mhz`` and ``bw_start_max_mhz`` are the linear loop's bandwidth with each start's
calibrated gains and the DCO's step either side of the code that start locked at. They are not
the bandwidth rows, which come from ``model.calibrate`` at the lock word on a DCO of one step,
and they read wider (table below). The calibration's steps of 5 codes read the DCO's mean step
over the codes they span, while the loop at lock sees the step at its own code, and the two
differ where the fine step is uneven (up to twice the mean, ``fine_step_ratio``). The bench
measures only the lock code's neighbours, so the steps further out are straight lines between
measured codes, and these figures are no better than that
(``bandwidth-start-up`` in ``signoff/pending``).

Hand runs of the bench on the working tree on top of commit deaf662 (``SIGNOFF_CORNER=<corner>
python -m cauvet.model_bench``, schematic blocks, model figures):

========== ============ ============ ============ ============ =========================
corner     lock N = 4   lock N = 5   lock N = 6   every start  bw_start (MHz)
========== ============ ============ ============ ============ =========================
typ        5.84 us      6.21 us      7.58 us      192 locked   5.270 to 7.036
slow       5.92 us      7.92 us      6.71 us      192 locked   4.248 to 6.005
fast       4.80 us      5.59 us      4.93 us      192 locked   3.347 to 7.539
========== ============ ============ ============ ============ =========================

With the band's end and the calibration window read on the integrator (DR-38, DR-39), the
``.ci/run`` of commit 720c197 gave 5.85, 6.53 and 7.81 us at typ and 5.92, 8.22 and 6.71 us at
slow for N = 4, 5 and 6, every start locked with no cal_fail, and bw_start 5.270 to 7.036 and
4.182 to 6.005 MHz. A hand run at slow on commit 01f1e43, before the ring's cuts, gave the same
lock times.

The sign-off run of commit 610fad0 gave the figures of the table. The bandwidth, jitter and divider
figures of those runs equal the sign-off run of a7e1960, since no block changed. The bench's own Python, the start-ups included, took 10 to 12 CPU s a corner, and the bench 1,205 to
1,351 CPU s in all.

Jitter
------

At each ratio and outcome the locked loop runs for 42,002 reference cycles (420 us) with the
calibrated gains and the measured TDC, DCO gain and lock code, and with the ring's noise added
to every DCO period (``ring_noise.period_noise``, seed 5). The ring's noise is measured at the
500 MHz lock point; the white period jitter is scaled as the root of the period at the other
ratios and the flicker coefficient is taken as it is. ``band_rms`` gives the rms deviation of
the DCO edges from 10 kHz to 50 MHz after the first 2,000 cycles, so each figure holds the
device noise, the TDC's quantization and the modulator's pattern of one run at one corner and
N. ``jitter_rms_ps`` is the largest over the ratios and outcomes. The reference's own noise is
not counted.

The bench also prints the same run without device noise (``jitter_quantization_*``) and the
device noise alone through the linear loop's error transfer 1/(1 + G)
(``jitter_device_linear_*``). The device noise dithers the quantization's pattern, so the run
with both can read lower than the quantization alone, and the two are not terms of a sum.
Random jitter from this bench is an estimate, because ngspice's devices are silent in
transient, and the noiseless run's figure is never given as random jitter.

The cycle model's spectrum of the ring's noise and the linear estimate do not agree below
about 1 MHz. With the ring's flicker noise alone on a rounding TDC (pytest's synthetic plant,
N = 4), the cycle model reads 5 to 7 dB above the linear loop's error transfer at 30 kHz to
1 MHz, with the same offset at a TDC and fine step twenty times finer, and with the measured
style of zero bin and white noise added it reads up to 11 dB below it. The cause has not been
found. The jitter figure is the cycle model's, whose content lies mostly above 1 MHz.

Crossings
---------

The bench was run once at each crossing of the specification's ranges, outside the sign-off
(``SIGNOFF_CORNER=<crossing> python -m cauvet.model_bench`` on commit 0e053ae, and at fast_wcs on
commit 6fa2cbb, schematic blocks, model figures).

========== ============== ===================== ========= ========== ===== ==============
crossing   bw (MHz)       lock N = 4, 5, 6 (us) jitter    divider    τ     bw_start (MHz)
========== ============== ===================== ========= ========== ===== ==============
slow_cold  4.527 to 5.599 5.35, 20.00, 8.69     8.993 ps  1664 MHz   27.35 3.301 to 6.270
fast_hot   5.037 to 6.071 5.41, 5.79, 6.15      5.608 ps  2500 MHz   17.33 3.860 to 7.509
slow_bcs   4.432 to 5.332 20.00, 20.00, 6.71    9.182 ps  1722 MHz   26.78 4.086 to 6.483
fast_wcs   4.642 to 5.528 4.80, 5.57, 5.45      4.408 ps  2500 MHz   13.57 3.297 to 7.257
========== ============== ===================== ========= ========== ===== ==============

The bandwidth, jitter and divider rows hold at every crossing. The lock time misses at slow_cold,
where 6 of the 64 starts at N = 5 do not lock, and at slow_bcs, where 4 starts at N = 4 and 4 at
N = 5 do not (``crossing-lock-time`` in ``signoff/pending``). The TDC has no zero bin at either:
at slow_cold it reads -1 from -79 to -47 ps and +1 from -45 to -5 ps, so a phase anywhere in that
75 ps reads one count. In the starts that were traced the logic's detector raised ``locked``
with words of -1, within its window and sum bound, while the phase still drifted 19 ps between the
halves of the next 32 cycles at slow_cold (from -80 to -42 ps), over the lock definition's 10 ps.
The cause is the TDC's transfer at these crossings (``crossing-tdc-slow-cold`` and
``tdc-zero-bin``), not the acquisition. At fast_wcs the first run of the bench stopped in the
TDC transfer, whose walk lay wholly above the zero bin (:doc:`failures/model-blocks-crossing-walk`);
the run on 6fa2cbb with the walk placed from that crossing's tau locked every start.
The crossings took 1,370 to 1,474 CPU s each.

CPU time
--------

The plan gives the model bench 6 CPU minutes a corner (DR-43). The block runs take more, mainly
the ring's kicks and the TDC transfer (:doc:`failures/ring-noise-cpu-time`,
:doc:`failures/model-blocks-tdc-cost`). Five cuts were tried, the largest run first, and each was
compared once with the whole bench at typ (``signoff sim signoff/cauvet.toml model --corner
typ``, schematic blocks, model figures) on branch dr43. Each run holds the cuts named in its
column. Two cuts were kept, both in the ring's runs. The two shorter TDC walks were taken back,
because the first missed the sign change at fast and the second moved the calibration's readings
(:doc:`failures/model-blocks-short-walk`), and so were eight kicks and phases, which moved the
ring's noise too far (:doc:`failures/model-bench-eight-kicks`).

.. list-table:: Cuts of the block runs
   :header-rows: 1

   * - Cut
     - What the changed runs simulate
     - Run of the figures
   * - before
     - kicks 2 + 1/10 periods apart (385 ns), 80 ``.noise`` analyses, 15 TDC comparisons
       (95.8 ns)
     - commit d1def8a
   * - 1: each kick read from half a period after it, the kicks 1 + 1/10 periods apart
       (:doc:`ring_noise`, Recovery)
     - kick run 225 ns
     - commit b1e9c99
   * - 2a, taken back: the TDC walk from -48 to 0 ps at typ
     - 11 comparisons (71.8 ns)
     - commit 0926f62
   * - 3: p1b stands for p1a, and the ``.noise`` run finds its operating points by source
       stepping alone (:doc:`ring_noise`)
     - kick run 203 ns with 7 nodes, 70 analyses
     - commit 116bf23
   * - 4, taken back: 8 kicks a node and 8 phases of the cycle in place of 10
     - kick run 175 ns, 56 analyses
     - working tree on top of commit 116bf23
   * - 2b, taken back: the TDC walk from -56 to 0 ps at typ
     - 12 comparisons (77.8 ns)
     - working tree on top of commit 2d10a4f
   * - 1 and 3 with the whole walk
     - kick run 203 ns, 70 analyses, 15 TDC comparisons
     - commit 99f3b82

The figures of each run follow, with each ngspice run's CPU time (user and system).

.. list-table:: Model bench at typ after each cut
   :header-rows: 1

   * - Figure
     - before
     - 1
     - 1, 2a
     - 1, 2a, 3
     - 1, 2a, 3, 4
     - 1, 2b, 3
     - 1, 3
   * - dco_band_400, _500, _600
     - 7, 5, 3
     - 7, 5, 3
     - 7, 5, 3
     - 7, 5, 3
     - 7, 5, 3
     - 7, 5, 3
     - 7, 5, 3
   * - ``dco_lock_code_400``
     - 46.1735
     - 46.1735
     - 46.1735
     - 46.1735
     - 46.1735
     - 46.1735
     - 46.1735
   * - ``dco_lock_code_500``
     - 20.9855
     - 20.9855
     - 20.9855
     - 20.9855
     - 20.9855
     - 20.9855
     - 20.9855
   * - ``dco_lock_code_600``
     - 30.3515
     - 30.3515
     - 30.3515
     - 30.3515
     - 30.3515
     - 30.3515
     - 30.3515
   * - ``dco_fine_step_400_ps``
     - 6.1961
     - 6.1961
     - 6.1961
     - 6.1961
     - 6.1961
     - 6.1961
     - 6.1961
   * - ``dco_fine_step_500_ps``
     - 4.8526
     - 4.8526
     - 4.8526
     - 4.8526
     - 4.8526
     - 4.8526
     - 4.8526
   * - ``dco_fine_step_600_ps``
     - 5.9941
     - 5.9941
     - 5.9941
     - 5.9941
     - 5.9941
     - 5.9941
     - 5.9941
   * - ``tdc_tau_ps``
     - 18.861
     - 18.861
     - 18.898
     - 18.898
     - 18.898
     - 18.873
     - 18.861
   * - tdc_zero_low_ps to tdc_zero_high_ps
     - -36.71 to -12.70
     - -36.71 to -12.70
     - -36.71 to -12.70
     - -36.71 to -12.70
     - -36.71 to -12.70
     - -36.71 to -12.70
     - -36.71 to -12.70
   * - ``ring_white_period_jitter_fs``
     - 343.182
     - 362.626
     - 362.626
     - 364.510
     - 269.625
     - 364.510
     - 364.510
   * - ``ring_flicker_phase_coefficient``
     - 1.218e+07
     - 1.285e+07
     - 1.285e+07
     - 1.288e+07
     - 7.816e+06
     - 1.288e+07
     - 1.288e+07
   * - ``bw_min_mhz``
     - 4.502
     - 4.502
     - 4.487
     - 4.487
     - 4.487
     - 4.662
     - 4.502
   * - ``bw_max_mhz``
     - 5.415
     - 5.415
     - 5.397
     - 5.397
     - 5.397
     - 5.409
     - 5.415
   * - bw_start_min_mhz to bw_start_max_mhz
     - 5.270 to 7.036
     - 5.270 to 7.036
     - 5.251 to 7.007
     - 5.251 to 7.007
     - 5.251 to 7.007
     - 5.264 to 7.024
     - 5.270 to 7.036
   * - ``lock_time_us``
     - 7.58
     - 7.58
     - 7.58
     - 7.58
     - 7.58
     - 7.58
     - 7.58
   * - lock_time_n4_us, _n5_us, _n6_us
     - 5.84, 6.21, 7.58
     - 5.84, 6.21, 7.58
     - 5.84, 6.21, 7.58
     - 5.84, 6.21, 7.58
     - 5.84, 6.21, 7.58
     - 5.85, 6.51, 7.58
     - 5.84, 6.21, 7.58
   * - ``jitter_rms_ps``
     - 6.239
     - 6.234
     - 6.234
     - 6.214
     - 5.855
     - 6.214
     - 6.214
   * - jitter_n4_taken_ps, _missed_ps
     - 6.099, 6.041
     - 6.183, 6.082
     - 6.183, 6.082
     - 6.208, 6.100
     - 5.855, 5.733
     - 6.208, 6.100
     - 6.208, 6.100
   * - jitter_n5_taken_ps, _missed_ps
     - 6.239, 6.110
     - 6.234, 6.129
     - 6.234, 6.129
     - 6.214, 6.166
     - 5.836, 5.690
     - 6.214, 6.166
     - 6.214, 6.166
   * - jitter_n6_taken_ps, _missed_ps
     - 4.866, 4.859
     - 4.952, 4.889
     - 4.952, 4.889
     - 5.014, 4.967
     - 4.492, 4.449
     - 5.014, 4.967
     - 5.014, 4.967
   * - jitter_quantization_n4_taken_ps, _missed_ps
     - 4.129, 4.129
     - 4.129, 4.129
     - 4.129, 4.129
     - 4.129, 4.129
     - 4.129, 4.129
     - 4.129, 4.129
     - 4.129, 4.129
   * - jitter_quantization_n5_taken_ps, _missed_ps
     - 4.655, 4.649
     - 4.655, 4.649
     - 4.655, 4.649
     - 4.655, 4.649
     - 4.655, 4.649
     - 4.655, 4.649
     - 4.655, 4.649
   * - jitter_quantization_n6_taken_ps, _missed_ps
     - 3.156, 3.157
     - 3.156, 3.157
     - 3.156, 3.157
     - 3.156, 3.157
     - 3.156, 3.157
     - 3.156, 3.157
     - 3.156, 3.157
   * - ``divider_fmax_mhz``
     - 2500
     - 2500
     - 2500
     - 2500
     - 2500
     - 2500
     - 2500
   * - ``cpu_s_model_ends``
     - 73
     - 82
     - 101
     - 95
     - 87
     - 110
     - 97
   * - ``cpu_s_model_codes``
     - 130
     - 155
     - 194
     - 205
     - 179
     - 209
     - 185
   * - ``cpu_s_isf_band5_code21``
     - 671
     - 498
     - 610
     - 594
     - 438
     - 540
     - 484
   * - ``cpu_s_noise_band5_code21``
     - 140
     - 177
     - 172
     - 53
     - 50
     - 51
     - 53
   * - ``cpu_s_tdc_10ps``
     - 272
     - 308
     - 284
     - 262
     - 263
     - 319
     - 362
   * - ``cpu_s_divider_4``
     - 31
     - 30
     - 41
     - 33
     - 34
     - 44
     - 47
   * - ``cpu_s_divider_5``
     - 31
     - 30
     - 42
     - 33
     - 35
     - 48
     - 38
   * - ``cpu_s_divider_6``
     - 34
     - 32
     - 38
     - 41
     - 37
     - 42
     - 40
   * - ``cpu_s_python``
     - 18
     - 18
     - 16
     - 17
     - 18
     - 22
     - 21
   * - ``cpu_s``
     - 1400
     - 1330
     - 1497
     - 1334
     - 1141
     - 1385
     - 1326

The DCO codes and bands, the zero bin, the quantization jitter and the divider are the same in
every run. The kicks read from half a period raise the white period jitter by 5.7 % and the
flicker coefficient by 5.5 %, mostly from the larger scatter of one or two edges against the two
edges a period later (:doc:`ring_noise`), and one mixing output for both adds 0.5 % and 0.2 %.
The TDC walk of cut 2a moved tau by +0.04 ps and with it g and every bandwidth by -0.2 to
-0.4 %, and that of cut 2b moved bw_min_mhz by +0.16 MHz and lock_time_n5_us by +0.30 us. With
the whole walk back, every TDC, bandwidth and lock figure equals the run before the cuts.
jitter_rms_ps moves by -0.025 ps, the jitter of each ratio and outcome by up to +0.15 ps (N = 6)
and the device term alone by up to +0.11 ps (``jitter_device_linear_*``), well under a tenth of
the 8.8 ps margin below the 15 ps limit.

The CPU time of a run on this machine depends on the load from other runs. The DCO runs, which
no cut changed, took 203 s in the run before the cuts and 237 to 319 s in the runs after it, and
the same kick deck took 498 s in the run of cut 1 and 610 s in the next. The kick, TDC and
``.noise`` decks before and after their cuts were therefore also run side by side, the two at
once beside other designers' runs. The kick deck took 827.6 CPU s at 2 + 1/10 periods and
506.6 s at 1 + 1/10 (0.61 times), and the ``.noise`` deck 176.4 s for 80 analyses with gmin
stepping and 49.9 s for 70 by source stepping (0.28 times). The TDC deck took 414.3 s with
fifteen comparisons and 314.1 s with eleven, a saving that was not kept. At the load of the run
before the cuts the bench would take about 1,000 CPU s with cuts 1 and 3: the DCO runs 203 s,
the kicks about 370 s, the ``.noise`` run about 40 s, the TDC transfer 272 s, the divider 96 s
and the Python 18 s. That is still almost three times the 360 s of the plan. The slow and fast
corners were not run with the whole bench.

The runs that remain were looked at and left. The DCO runs measure only the codes next to each
lock code after a start hold, and a longer step moves the ring's period (:doc:`step_study`). The
kick run's start hold of 20 ns lets the bias settle. Its period still moved 0.024 ps over the
first undisturbed train of the run before the cuts, and a shorter hold would leave an exponential
drift that the linear drift of ``kick_response`` does not follow. The TDC transfer already runs
at the longest step that holds, a shorter reference period read a different count
(:doc:`failures/model-blocks-tdc-cost`), and a shorter walk failed. The divider's chirp from
800 MHz checks every ratio over the whole range that band search can reach.
