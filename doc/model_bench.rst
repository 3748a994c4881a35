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
       ``ring_noise.dco_noise`` at the 500 MHz lock point with 10 kicks a node and 10
       phases of the cycle (:doc:`ring_noise`)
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

The sign-off run of commit 610fad0 gave the same figures. The bandwidth, jitter and divider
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

The plan gives the model bench 6 CPU minutes a corner. The block runs take more, mainly the
TDC transfer and the ring's kicks (:doc:`failures/model-blocks-tdc-cost`,
:doc:`failures/ring-noise-cpu-time`); the figures of the sign-off run are in
:doc:`cpu_time`.
