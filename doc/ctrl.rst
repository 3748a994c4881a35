Control logic
=============

``cauvet_ctrl`` is the logic of the PLL. It runs in three clock domains: the reference
(``ref_clk``, 100 MHz), the modulator's ``dith_clk`` (half the DCO frequency) and, for the band
search's edge counter alone, the divider's output ``fb``. The sequencer, the band search, the
calibration, the lock detector and the filter act on the falling reference edge, at which the TDC
word of the rising edge is read. The register block is an APB slave on the rising edge of
``ref_clk``. Every flop resets asynchronously on ``rst_n`` low, and no flop needs a set.

The two edges of ``ref_clk`` belong to one clock, and the paths between them are timed as
half-period paths. A register write that must act once (restart, the clear of lost) sets a flop
for one reference period, so exactly one falling edge sees it. The crossings to and from ``fb``
and ``dith_clk`` pass through two flops: the edge counter in Gray code, the calibration's step
requests and clip flag as toggles, and n_div as a level. n_div changes only with a restart,
hundreds of samples before a calibration step uses it.

A sample is one falling reference edge. ``e`` is the TDC word read there (``cauvet_tdc_decode``),
positive when the feedback edge is late, and ``y`` is the filter's output word in 6.10 fixed point.
The fine code is the integer part of ``y``. A sample is valid when ``clr`` was low through the
reference cycle before it.

Ports
-----

========== ===== ============================================================
port       dir   function
========== ===== ============================================================
ref_clk    in    reference clock, also APB's PCLK
dith_clk   in    modulator clock from the divider's toggle flop
fb         in    divider output, counted during the band search
rst_n      in    asynchronous reset, also APB's PRESETn
psel       in    APB select
penable    in    APB enable
pwrite     in    APB write
paddr[2:0] in    APB word address
pwdata     in    APB write data, 16 bits
prdata     out   APB read data, 16 bits
pready     out   always high
q[31:0]    in    TDC taps
sign       in    TDC sign (high when the feedback edge is late)
bias_en    out   bias enable, high from power-up until the block is disabled
en         out   DCO enable, dropped for one reference cycle at each band move of the
                 search and of acquisition, high through track's band steps
c[14:0]    out   coarse band, thermometer
f1a, f1b   out   fine1 bank codes, 8 bits each
f2         out   fine2 bank code, 8 bits
n[2:0]     out   divide ratio for the divider
clr        out   PFD reset, high while the loop is open
bypass     out   reference bypass select for the output buffer
locked     out   lock flag
========== ===== ============================================================

Registers
---------

Sixteen-bit registers at word addresses 0 to 7. A write takes effect on the rising edge of the
access phase (``psel``, ``penable`` and ``pwrite`` high). Unused bits read 0.

======= ========= ======= ===========================================================
address register  bits    field (reset value)
======= ========= ======= ===========================================================
0       CTRL      0       enable (1)
                  1       restart, write 1 to restart from the band search, reads 0
                  3:2     mode: 0 normal, 1 hold, 2 bypass, 3 as normal (0)
                  6:4     n_div, the divide ratio 4, 5 or 6 (5)
                  7       skip_cal (0)
                  8       dither (1)
1       STATUS    2:0     state (read only)
                  3       locked (read only)
                  4       lost, sticky, write 1 to clear
                  5       cal_done (read only)
                  6       cal_fail (read only)
                  7       search_fail (read only)
2       BAND      15      override (0)
                  3:0     band (15); reads the band in use
3       FINE      15      override (0)
                  14:0    fine word in 6.9 fixed point (32.0); reads the word in use, y[15:1]
4       GAIN      7:0     kp in 2^-8 codes a TDC step (33)
                  15:8    ki in 2^-12 codes a TDC step (4); reads the gains in use
5       CALRES    15:0    sum of the calibration's readings, signed, 160 g (read only)
6       LOCKCFG   3:0     lock window in TDC steps (2)
                  9:4     lock count in samples (32)
                  15:10   bound on the magnitude of the sum of the counted words (32)
7       ID        15:0    0xCA01 (read only)
======= ========= ======= ===========================================================

The design gains of each ratio are constants of the logic (``loop_defaults`` at the design plant,
:doc:`model`): kp 30, 33 and 23 and ki 4, 4 and 3 at N = 4, 5 and 6. A restart or a change of
n_div loads the gains in use with the design gains of the new ratio, unless GAIN has been written
since reset, in which case the written gains stay and the calibration only reports CALRES. A write
to CTRL that changes n_div or enable, or sets restart, restarts the sequencer. n_div values other
than 4, 5 and 6 are passed to the divider as written and use the design gains, G0 and the
calibration step length of N = 5.

The gains in use are GAIN's fields once GAIN has been written. Until then they are the design
gains of the ratio, loaded in off, power-up and band search and at a loss of lock, or the
calibrated gains after a calibration that passed. GAIN reads them without the widening of
acquisition. BAND reads the band in use, and FINE reads y[15:1] as the last falling edge took it.
With dither low the modulator is given y with its fraction cleared.

The state field reads 0 off, 1 power-up, 2 band search, 3 acquire, 4 calibrate, 5 track and 6 hold.
search_fail, cal_done and cal_fail are cleared in off and power-up and at a restart. cal_done and
cal_fail are also cleared when a calibration starts.

Sequence
--------

================ =============================================================================
state            action
================ =============================================================================
off              bias_en, en low, clr high, band 15, integrator loaded with 32.0. Left when
                 enable is high
power-up         bias_en high, en low, 20 samples (0.2 us) for the bias to settle
band search      en high at band 15, after one sample with en low when the search follows a
                 restart. Each band waits 3 samples for the ring, the divider and the
                 edge counter's synchroniser, then counts fb edges over a window of 16 samples.
                 A count of 16 or more takes the band. Otherwise en drops for one sample while
                 the band steps down by one (up in frequency), and the next band is counted.
                 Band 0 is taken whatever its count (DR-17)
acquire          clr low, the filter released from 32.0 with the design gains and its gear
                 window restarted. Acquisition runs on wider gains (below).
                 An integrator held at its top word for 16 samples moves the band up by one
                 and shifts the integrator down by the band step, at 0 the band down and the
                 integrator up (DR-2). After 16 valid samples in a row with abs(e) at most 4
                 the loop has acquired: with the integrator outside 5.25 to 57.75 codes the
                 band is moved as above and acquisition goes on, otherwise calibrate (track
                 with skip_cal). When the band cannot move (band 0 or 15, or BAND's override),
                 the loop goes on to calibrate
calibrate        eight pairs of steps and the divisions (below), 153 samples, then the gains
                 and the integrator are loaded
track            the calibrated gains, the lock detector, the loss-of-lock detector, and band
                 steps with en high that follow a drift of the ring past a band's end (below)
hold             from track with mode hold: the filter frozen (e taken as 0), the modulator
                 running, locked low. Back to track, with the lock detector started again,
                 once mode is no longer hold
================ =============================================================================

A band move takes three samples. At the first, en goes low, clr high, the band changes and the
integrator is loaded with its shifted value. At the second en rises again, and at the third clr
falls. The first valid sample follows a cycle later. The band step is 43.5 codes, 178,176 in the
integrator's 2^-12 codes: the dco bench's fine span of 1.34 to 1.45 coarse steps (sign-off run of
a7e1960, schematic) puts 63 codes over 1.45 steps at 43.4 codes, against 48.5 at the plan's span
of 1.32. The shifted value is the integrator as the first sample of the move leaves it, after that
sample's own update, moved by the band step and clamped to 0 and 63 + 4095/4096. A move beyond
band 0 or 15 is not made. search_fail is set when the integrator is held at 0 in band 0, or at its
top word in band 15, for 16 samples, and the loop goes on acquiring. The counts of acquisition and
track (16 samples near zero, 16 samples at an end) take valid samples in a row, and a band move
starts them again.

Both band tests read the integrator and never ``y``. Through acquisition the saturated
proportional path puts about 15 codes on ``y``, so ``y`` sits at 0 or 63 whenever the integrator
is within that of an end. An end test on ``y`` moved the band before the phase had come back, and
at fast, N = 4, with the lock code 12.5 in band 12, the loop hopped between bands 11 and 12 to the
end of the run (DR-38). The window of 5.25 to 57.75 codes is 52.5 codes wide, wider than the band
step, so a move never lands outside it. It is read on the integrator because ``y`` differs from it
by the proportional term (DR-39). Samples with a saturated TDC count toward the 16 at an end, as
the others do: leaving them out made the moves wait for the phase to pass through the TDC's
range, and the start-up model's lock time then reached 17.6 us (:doc:`failures/band-move-saturated-samples`).

Track band steps
^^^^^^^^^^^^^^^^

Temperature and supply move the ring's period after lock by up to 29 % of it (the drift bench,
:doc:`drift_bench`), and a band is about 9.5 %. In track, a valid sample whose integrator, after
its own update, lies at 61.5 codes or above steps the band up by one (a longer period) and loads
the integrator with its value less 42.5 codes; at 2 codes or below it steps the band down and
adds 42.5 codes. en stays high, clr low, and neither the lock detector nor the gear window starts
again. The step lands at 19 or 44.5 codes, 17 codes or more from the other threshold. No step is
taken past band 0 or 15, in hold, or with FINE or BAND overridden; there the integrator's end still
ends lock. 42.5 codes lies between the band steps of the corners' recorded plants (41.3 to 43.3
codes), where acquisition's 43.5 leaves up to 2.2 codes of frequency error to the loop and
doubles the phase error that a step leaves (:doc:`failures/drift-after-lock`).

The coarse lines must move with the fine code's shift, which reaches the DCO through the hold
words two or three ``dith_clk`` periods after the sample. The sequencer counts its track steps
modulo 16 in t, and every hold word carries t beside y. The modulator's side takes t from the
word it reads into a register, step, at the same ``dith_clk`` edge as the code, and the coarse
lines are the thermometer of (band - t + step) modulo 16: band and t change together at a step,
so the ref side's term holds still and the lines move when step does. band - t changes only in a
band move, with en low, and t then equals step. For the same reason en is not dropped, a restart
not taken and an override band not moved to for 3 samples after a step, so that the words that a
restart reads all carry t; a restart written in that time waits for it. BAND reads the band in
use.

On transistors (the bare DCO, schematic) a step of one band with en high loses or adds no edge of
the ring at any of eight points of its cycle at typ, slow and fast. A step to a faster band
lengthens one half period past the longer band's by up to 205.0, 275.2 and 144.0 ps at typ, slow
and fast, and no step shortens a half period under the shorter band's (:doc:`drift_bench`). In
the loop the fine code's shift reaches the ring a period after the coarse lines, so a step to a
faster band shortens the one or two clock periods in between, and a step to a slower band
lengthens them.

The integrator is loaded with 32.0 at every sample of off, power-up and band search, with the
shifted value at the first sample of a band move or at a track step, and by the calibration
(below). Every load but a track step's starts the filter's gear window again, as the release edge
does in ``cauvet_loop``, so the window opens at the sample at which the band search hands over to
acquisition.

A restart takes effect in band search, acquire, calibrate, track and hold. In off and power-up the
sequence is on its way to the band search already, and a restart changes nothing there.

The band search counts ``fb`` with a six-bit Gray counter in the ``fb`` domain, read through two
flops on the falling reference edge. The window's count is the difference of the readings at its
two ends, so both carry the same synchroniser delay and the count is within one edge of the true
one. The worst search, from band 15 to band 0, takes 20 + 19 + 15 × 20 = 339 samples.

Acquisition gains
^^^^^^^^^^^^^^^^^

Through acquisition the integral gain is ki × 8, and while the TDC saturates (abs(e) = 32) the
proportional gain is kp × 4 as well, each product clamped to 255. At the design gains of N = 5 the
integrator then moves a quarter code a saturated sample, and the saturated proportional path puts
16.5 codes on the code, which reverses at once when the sign of the word reverses. The tri-state
PFD holds its sign through cycle slips, so the direction is right while the phase wraps.

The ramp's rate sets how far the frequency overshoots. The phase that a ramp leaves behind can be
up to a reference period, so the code runs on past the lock code until that phase has come back,
by about the root of twice the rate times the period over N ΔT: up to 28 codes at one code a
sample and N ΔT = 25 ps, and 14 codes at a quarter code a sample. In the start-up model on the
plants of ``tests/cases`` a ramp of one code a sample ran past code 63 from a lock code of 53 at
slow, N = 4, and the loop hopped between bands 3 and 4 (:doc:`failures/acquisition-band-hop`).
At a quarter code a sample the saturated proportional path turns the frequency round within a
sample of the phase's return, so the phase slides in through the TDC's range.

Calibration
^^^^^^^^^^^

The calibration measures the DCO and TDC gain product g = N ΔT / τ and the lock code. A pair
takes 17 samples, counted from 0:

====== ==============================================================================
sample action
====== ==============================================================================
0      the filter is held (e taken as 0) and its integrator loaded with its own value
       plus 1024 (a quarter code) in even pairs and minus 1024 in odd ones
2      the reading *before*, and the held word added to the held sum; a step of +5
       codes is requested
7      the reading *up*; a step of -5 codes is requested
12     the reading *down*; the integrator is loaded with its value before sample 0
13-16  the filter released
====== ==============================================================================

A step request crosses into the ``dith_clk`` domain on a toggle through two flops, with one toggle
for the steps up and one for the steps down, so the direction needs no crossing of its own. A
third flop finds the toggle's edge, and from the next ``dith_clk`` edge the modulator's code
carries the offset for exactly N ``dith_clk`` cycles (two reference periods at every N), so its
length does not depend on the crossing's latency. A step lands within three ``dith_clk`` periods
of the request and ends within four reference periods of it, so each reading follows the step's
last DCO period. A code that the step would take below 0 or above 63 is clipped. The clip toggles
a flag once a step, which returns to the reference side through two flops. The integrator lies in
5.25 to 57.75 codes when the calibration starts, so the held word, a quarter code either side of
it, lies in 5.0 to 58.0 and the step stays inside 0 to 63 with the modulator's carry. The loads at samples 0 and 12 start the gear window again like any other load.

While the filter is held the phase walks g (held − lock) steps a sample. The readings
(up − before) and (up − down) each carry five samples of that walk with opposite signs, so their
sum is 20 g whatever the held word, and down − before is ten samples of the walk alone. The quarter
code offset walks the phase across the TDC's steps during each hold. The reading *before* still
falls at about the same phase in every pair, so its rounding is not averaged out, and CALRES
reads g within -4.9 to +3.3 % at typ and slow and -2.7 to +13.1 % at fast in the start-up model
(:doc:`failures/calibration-rounding`).

After eight pairs the sum G of (up − before) + (up − down) is 4 × 5 × 8 g = 160 g, and it is
written to CALRES. cal_fail is set, and the design gains are kept, when any reading is saturated,
a step was clipped, or G lies outside 0.4 to 2.5 times G0, where G0 = round(160 g0) is 210, 206
and 305 at N = 4, 5 and 6. Otherwise kp = (kp0 G0 + G/2) / G and ki = (ki0 G0 + G/2) / G in
integer division, each clamped to 1 to 255, with kp0 and ki0 the design gains of the ratio. The
integrator is then loaded with the lock code, the mean held word (the held sum over 8) less
8192 D / G rounded to the nearest, where D is the sum of (down − before) over the pairs, clamped
to 0 and 63 + 4095/4096 (DR-35). On cal_fail it is loaded with the mean held word. In either case
cal_done is set.

The held word is the integrator at sample 2, in 2^-12 codes. The three divisions are restoring
divisions that run side by side from the end of the last pair, one quotient bit a sample. The
lock code's quotient has 16 bits, so the gains and the lock code are loaded 17 samples after the
last pair, and the filter runs with the gains in use meanwhile. 8192 D / G rounds halves away
from zero.

Lock detection
^^^^^^^^^^^^^^

In track the detector counts valid samples in a row with abs(e) within the window, and keeps the
sum of the words since the count started. When the count reaches the lock count (32) the sum's
magnitude is compared with the bound (32): within it, locked rises, otherwise the count and sum
start again. A lock count of 0 acts as 1. locked stays high until a loss of lock: 4 samples in a
row with abs(e) = 32, or the integrator held at 0 or at its top word for 16 samples. A loss of lock clears
locked, sets the sticky lost flag and returns to acquire with the design gains, after which the
calibration runs again. The loss of lock is watched through the whole of track, also before locked
has risen, and locked is low in every other state.

Overrides
^^^^^^^^^

With BAND's override set, the band search is skipped and acquisition moves no band. A new
override band is taken through the sequence of a band move: en low and clr high for one sample
while the band changes, en high at the next and clr low at the third, and the loop then acquires
again from its integrator, from any state after power-up (DR-42). In off and power-up the DCO is
stopped and the band takes the field at once, except at the sample that raises en. The
sequencer's own band follows the field, so the loop stays in that band when the override is
cleared.

With FINE's override set, the integrator is loaded with FINE's word at every sample and the filter
is held, so the DCO runs at that word with the modulator. Once the override is cleared the loop
runs on from that word with the gear window started at the last load. While FINE's override is
set no sample counts as valid for acquisition, band moves and lock detection, so the sequencer
waits in its state.

An override of FINE or BAND holds the lock detector in reset, as hold does, so locked is low and
no loss of lock is detected, and the count starts afresh once both are cleared (DR-41). This is
how a bench presets the loop: BAND and FINE overridden, GAIN written and skip_cal set, then FINE
cleared, and BAND cleared once the loop has reached track.

Structure
---------

Each block is one module in ``rtl/``, and ``cauvet_ctrl`` contains them all.

================= ======================= ==================================================
module            clock                   function
================= ======================= ==================================================
cauvet_regs       ref_clk rising          APB registers, restart and clear pulses
cauvet_seq        ref_clk falling         state machine, band moves, integrator loads,
                                          acquisition counts, gains in use
cauvet_search     fb, ref_clk falling     Gray edge counter, its synchroniser, window count
cauvet_cal        ref_clk falling         pairs, readings, G and D, range check, lock code
cauvet_divide     ref_clk falling         restoring division, one bit a sample
cauvet_lockdet    ref_clk falling         lock and loss-of-lock detection
cauvet_filter     ref_clk falling         PI filter with its gear window and load
cauvet_sdm        ref_clk falling,        modulator, hold words written on the reference
                  dith_clk rising         side and read on the ``dith_clk`` side
cauvet_calstep    dith_clk rising         calibration step and clip flag
cauvet_tdc_decode none                    TDC word from the taps
cauvet_codemap    none                    bank lines from the band and the code
================= ======================= ==================================================

Verification
------------

Each target is run with ``make -f mk/logic.mk``.

=========== ====================================================================================
target      checks
=========== ====================================================================================
test-reset  every output known at every clock edge from the fall of ``rst_n`` through power-up,
            band search, calibration and lock (600 reference cycles), with every input driven
test-ctrl   register reset values, writes and reads, band search lengths (39, 179 and 339
            samples), band moves, acquisition gains, calibration loads, lock code and gains,
            lock and loss of lock, hold, restart, and the calibration step's length at N = 4,
            5 and 6 with its clip flag
lint-ctrl   synthesis in Yosys with no latch, no flop with a set, ``rst_n`` as the only
            asynchronous reset and a primary clock on every flop, and the cell count
=========== ====================================================================================
