Loop model
==========

``cauvet.model`` is the sampled model of Cauvet's loop. Its cycle-by-cycle form
(``simulate``) steps the loop one DCO period at a time with the TDC's transfer, the filter's
fixed point, the crossing into dith_clk and the modulator exactly as ``rtl/`` builds them.
Its linear form (``linear_loop``, ``design_gains``) is the z-domain loop with the same
latency, sampled once a reference period, and sets the gains.

Phase error and TDC
-------------------

x[n] is the feedback edge time minus the time of the n-th rising reference edge after
release, positive when the feedback is late. The TDC word is

.. math::

   e[n] = \operatorname{sign}(x - c)\,\min\left(32,\ 1 + \left\lfloor \frac{|x - c| - w/2}{\tau} \right\rfloor\right)

for \|x - c\| >= w/2, and 0 inside the zero bin, with step tau, zero-bin width w and centre
c. A measured sweep (delay, count, sign) can stand in for these three, and the nearest
swept delay is then read. An x beyond a sweep that does not end saturated is refused.

Each DCO period adds fine_step (code - lock_code) to the phase error of every later edge,
so the loop gain a sample is g = N fine_step / tau.

Filter
------

The filter forms y[n] = clamp(I[n] - kp e[n]) from the TDC word before the falling
reference edge, writes y[n] into the crossing on that edge and updates
I[n+1] = clamp(I[n] - ki e[n]) there.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Format
   * - kp register
     - 8 bits, 2^-8 codes a TDC step
   * - ki register
     - 8 bits, 2^-12 codes a TDC step
   * - integrator I
     - 6.12, clamped to 0 .. 64 - 2^-12
   * - y, hold words, preset
     - 6.10, y truncated from the integrator's scale, 0 .. 63 + 1023/1024

The integrator's upper clamp follows ``rtl/cauvet_filter.sv``, whose clamp sits at
64 - 2^-12. The model's tests check a hand-computed sample (I = 31.5, e = 3, kp = 70,
ki = 40 give y = 30.6796875 and I = 31.470703125), the truncation and both clamps.

Crossing and modulator
----------------------

dith_clk (DCO/2) rises at phase + k 2T/N after the rising reference edge, where phase is
a parameter of the model. A word written at the falling edge first sets the code on d2,
where d0 is the first rising dith_clk edge after the write (taken) or the edge after it
(missed). An edge that coincides with the write is not taken. The code thus moves 2 to 3
dith_clk periods after the write when taken and 3 to 4 when missed. On every rising
dith_clk edge the modulator's 10-bit accumulator adds the word's fractional bits, and the
code is the integer part plus the carry, with 63 held at 63.

In the cycle-by-cycle model dith_clk edges fall on every second DCO edge and move with the
phase error, so a large x changes which edge follows the write. The feedback edge comes
from the last DCO edge at or before the reference edge, which leaves the divider less
than one DCO period of delay.

The linear form takes d, the delay from that DCO edge to the code change in reference
periods, where t_cross is the crossing's delay from the write and t_behind the time by which
the DCO edge precedes the reference edge. Its fractional part a is the share of the next
feedback period that still runs at the old code.

.. math::

   d = \frac{T/2 + t_{cross} + t_{behind}}{T} = k + a,
   \qquad x[n+1] = x[n] + g\,\tau\,\big((1 - a)\,y[n - k] + a\,y[n - k - 1]\big)

At N = 5 the phase moves one DCO period a reference cycle and d alternates, so the mean of
the two cycles is used. Without a phase the worst phase is used.

.. list-table:: Delay d in reference periods, worst phase
   :header-rows: 1

   * - N
     - taken
     - missed
   * - 4
     - 2.0
     - 2.5
   * - 5
     - 1.7
     - 2.1
   * - 6
     - 1.5
     - 1.83

``make -f mk/logic.mk test-crossing`` times the logic's code change over 18 phases at each
N, and a model test compares every change with the taken delay. In the pytest run that
made this page's figures all 54 changes agreed within 1 ps.

Gear shift, preset and release
------------------------------

The release edge is the first falling reference edge after reset. It takes e = 0, so it
writes the preset, and it is cycle 0 of the gear window. Sample n is updated on falling
edge n + 1, and its integrator update is skipped while the gear runs and \|e[n]\| >= 3.
The gear ends for good at the first sample with n + 1 >= gear_cycles, or with n >= 4 and
\|e[n]\| >= \|e[n-2]\|, so that an error held by a frequency offset (which never
changes sign) releases the integrator as soon as it stops falling. gear_cycles = 0 turns
the gear off, and the default is 10 cycles.

The comparison starts at n = 4 because the loop's delay is up to 2.5 reference periods
(N = 4, missed edge): e[2] has not yet seen kp's first correction, so from a start of 10
steps \|e[2]\| is still as large as \|e[0]\|. Compared from n = 2 the gear ended there in
nearly every case, the integrator wound up over the whole approach, and 32 of the 2,304
settling cases at typ and fast (preset error 0.1 code) missed lock on the mean word, none
from n = 4 (:doc:`failures/loop-gear-delay`). ``gear_holds`` and the class ``Gear`` hold the rule,
and ``make -f mk/logic.mk test-logic`` checks the filter against the same rule with a
constant, a falling and a stalled error.

The integrator starts at the preset, a 6.10 code taken from the measured periods of the
DCO. Until the release word lands the DCO runs at the preset's integer part, with the
modulator's accumulator at zero, as ``rtl/cauvet_sdm.sv`` does.

Gains
-----

``design_gains`` sets kp so that the closed-loop -3 dB bandwidths of the two synchroniser
outcomes centre on 5 MHz (their mean), with at least 50 degrees of phase margin at both,
and ``loop_defaults`` makes that design at the ratio in use with ki = 0.008 kp. The
outcomes differ by one dith_clk period of delay, so the taken edge gives the lower
bandwidth and the missed edge the higher, about 0.6 MHz apart. One design at N = 4
scaled by 4/N to the other ratios holds the loop gain g kp but not the bandwidth, because
the delay falls from 2.5 reference periods at N = 4 to 1.83 at N = 6, and it gave
3.70 MHz at slow, N = 6, taken edge, under the specification's 3.75 MHz (DR-33). The
largest ki that keeps 50 degrees (about 0.035 kp) missed lock at slow, where its windup
ramps the phase across the 50 ps zero bin (:doc:`failures/loop-slow-integral`,
:doc:`failures/model-zero-bin-ramp`). The table gives the defaults for the plant tables of
``cauvet/model.py`` (``loop_defaults``, working tree on top of commit 5d70e9e, model).

.. list-table:: Model figures, loop_defaults for the two-half TDC plant
   :header-rows: 1

   * - Corner, N
     - g
     - kp, ki registers
     - Bandwidth taken, missed (MHz)
     - Phase margin taken, missed (deg)
   * - typ, 4
     - 0.915
     - 43, 6
     - 4.66, 5.20
     - 64.8, 60.4
   * - typ, 5
     - 1.144
     - 37, 5
     - 4.72, 5.39
     - 66.3, 62.5
   * - typ, 6
     - 1.372
     - 32, 4
     - 4.67, 5.28
     - 67.8, 64.5
   * - slow, 4
     - 0.868
     - 46, 6
     - 4.77, 5.32
     - 64.7, 60.3
   * - slow, 5
     - 1.085
     - 39, 5
     - 4.71, 5.39
     - 66.5, 62.7
   * - slow, 6
     - 1.301
     - 34, 4
     - 4.72, 5.34
     - 67.8, 64.5
   * - fast, 4
     - 0.902
     - 44, 6
     - 4.73, 5.28
     - 64.7, 60.3
   * - fast, 5
     - 1.128
     - 37, 5
     - 4.61, 5.27
     - 66.6, 62.8
   * - fast, 6
     - 1.353
     - 33, 4
     - 4.80, 5.43
     - 67.6, 64.3

The loop bench calls ``loop_defaults`` with the fine step and tau it measures at its
corner, so its registers can differ from the table's by a few.

The registers' reset values are the design at the design plant (``DESIGN_TAU`` and
``DESIGN_FINE_STEP``), whose gain product g0 = N fine_step / tau is held for each ratio.

Gain calibration
----------------

``calibration_readings`` and ``calibrate`` model the calibration with the filter held at
the lock word and the modulator running. A step of 5 codes is applied on a dith_clk edge
for exactly N dith_clk periods (two reference periods at every N), and the TDC is read
one reference cycle before it and one cycle after its last period. A step down follows,
read the same way, and eight such pairs are taken with four idle cycles between them.
The phase moves 2 k N fine_step over a step, so the readings differ by 2 k g and

.. math::

   \hat g = \frac{1}{4 k P} \sum_{p=1}^{P} \big( (e_{up} - e_{before}) + (e_{up} - e_{down}) \big)

with k = 5 and P = 8. The registers of the ratio in use are then scaled by g0 / g-hat
and rounded, within 1 to 255. A reading that saturates the TDC, a step clipped at code 0
or 63, or a g-hat outside 0.4 g0 to 2.5 g0 sets cal_fail and keeps the reset gains. The
model starts every pair at zero phase error, so the eight pairs of one run read alike and
the estimate carries the TDC's quantization of about one count in 2 k g (8 to 12 % at
g = 0.9 to 1.3). The model bench runs the calibration at eight dith_clk phases.

Start-up
--------

``cauvet.startup`` runs the logic from reset to lock with the plant closing the loop. Its
``Logic`` class is ``cauvet_ctrl`` at its reset values (:doc:`ctrl`), one falling reference edge
at a time, with the modulator, the hold words and the calibration step on dith_clk's rising
edge: power-up, the band search from band 15 with the fb edge count read through its
synchroniser, acquisition on its own gains with the band moves of DR-2, the calibration's eight
pairs, its division time and its load of the gains and the lock code, track's band steps with en
high, whose coarse lines follow the step count that the hold words carry, and the lock and
loss-of-lock detectors. ``run`` places every event of the plant (``cauvet.plant``) in time
order: the DCO's rising edges at ``Dco.period(band, code)`` from the code the lines carry, the
divider's fb edge every N DCO edges and dith_clk's rising edge every second one, the tri-state
PFD with its cycle slips and the TDC word of its last comparison, and the falling reference edge
at which the logic takes that word. The DCO stops while en is low and restarts one period after
it rises. A dith_clk edge within a picosecond of the falling edge sees that edge's write with
the taken outcome and misses it with the missed one.

The lock time is the time from the release of reset to the rise of ``locked``, and a start counts
as locked only if the phase errors of the 32 cycles after it meet ``measure.lock``. The logic
bench's ``model_<corner>_n5`` cases run the same starts on the RTL and the model (:doc:`logic_bench`).

The model bench's bandwidth rows still come from ``calibrate`` above, with the filter held at
the lock word. The start-up runs carry the calibration as the logic makes it, and the bench
prints the bandwidth of each start's calibrated gains at the DCO's gain of the code that start
locked at (``bw_start_*``).

Jitter
------

``simulate`` takes ``period_noise``, one length deviation a DCO period, which the model
bench draws from the ring's white and flicker noise (:doc:`ring_noise`). ``band_rms``
gives the rms of the DCO edges' deviation from their lock times over 10 kHz to 50 MHz,
by masking the record's spectrum. The same run carries the TDC's and the fine code's
quantization, so the model bench's jitter holds every term at one corner and N. A second
run without device noise gives the quantization alone, and the device term is the
quadrature difference. Random jitter from this model is an estimate, because ngspice's
devices are silent in transient.

Agreement with the transistor loop
----------------------------------

``step_error_pct`` is the largest gap between two records of the phase error after the
same phase step, over the step:

.. math::

   \epsilon = 100\,\frac{\max_n \lvert x_{ts}[n] - x_{model}[n] \rvert}{\lvert x[0] \rvert}

The loop bench compares its ten-cycle transistor run with ``simulate`` from the run's first
error, its preset and its dith_clk phase, with the fine step and the PFD and TDC transfer
that the bench measures at its own corner and step (:doc:`loop_bench`). The edge errors
are compared, never the codes, because a replay of the run's own words through the filter
equals the logic by construction (DR-37).

Lock
----

``lock`` takes ``cauvet.measure.lock``'s verdict over the last 32 cycles and adds the
mean TDC word of those cycles, which must lie within one step of zero (\|mean\| <= 1).
A loop whose kp holds a frequency offset reads a word of the offset's sign in most
cycles and fails it. The loop bench judges its runs with the same function.

Replay
------

``replay`` takes a run's TDC words, its falling reference edges from release and its
rising dith_clk edges, and gives the code after each dith_clk edge from the filter, gear,
crossing and modulator above. Given a run of ``simulate`` it returns that run's codes
exactly at N = 4, 5 and 6, both outcomes and three phases (a model test). The loop bench
uses it to predict the ten-cycle run's slope (:doc:`loop_bench`).

Plant
-----

The figures of each corner stand in tables in ``cauvet/model.py``, and ``PLANTS`` names
the table in use. ``BALANCED`` holds the two-half TDC of the sheets and is in use.
``FIRST_CUT`` holds the first-cut TDC, which the model tests still run for comparison.

.. list-table::
   :header-rows: 1

   * - Corner
     - tau (ps)
     - Zero bin
     - fine_step (ps)
     - Source
   * - typ
     - 35
     - none, one count from -70 to +60 ps
     - 4.3
     - ``cauvet.tdc_bench`` sweep of the first-cut TDC (:doc:`failures/tdc-start-stop`), dco
       bench at typ
   * - slow
     - 52.5
     - none, one count from -105 to +90 ps
     - 5.9
     - tau and the band scaled by the gate delay (1.5), not measured; fine step the largest
       mean step of the sign-off run of commit 0939a13
   * - fast
     - 22.75
     - none, one count from -45.5 to +39 ps
     - 3.0
     - tau and the band scaled by 0.65, not measured; fine step the smallest mean step of
       the same run
   * - two-half TDC, typ
     - 18.8
     - 19 ps wide, from -17.5 to +1.5 ps (centred at -8.0 ps)
     - as above
     - tau from the ``cauvet.tdc_bench`` sweep of the sheet at typ, -300 to +300 ps in 5 ps
       steps; the bin from its 1 ps sweeps with the PFD's 0.2 fF/um loads on commit
       b873645 (:doc:`blocks`)
   * - two-half TDC, slow
     - 27.2
     - 50 ps wide, centred at 0
     - as above
     - ``cauvet.tdc_bench`` sweep of the sheet at slow, -400 to +400 ps in 10 ps steps
   * - two-half TDC, fast
     - 13.3
     - none, one count from -17.5 to +17.5 ps
     - as above
     - ``cauvet.tdc_bench`` sweep of the sheet at fast, -200 to +200 ps in 5 ps steps

The first-cut transfer is held as a sweep table on a 1 ps grid, with the arbiter's sign
taken to turn at the centre of the one-count band.

Settling with a preset error
----------------------------

The settling case starts the loop 10 and 11 TDC steps late and early with the defaults
and plant of each corner, at N = 4, 5 and 6, with both synchroniser outcomes, dith_clk
phases at eight points of its period, lock codes of 20.13, 31.37 and 44.81, and the
preset off the lock code by 0.1 code with either sign, so that both signs of offset
meet both signs of start. Cycle 1 is the first comparison, and a case locks by ``lock``
over cycles 15 to 46.

In the pytest run of commit f227ab7's gains every case at typ and fast locks, with mean
TDC words up to 1.0, and at slow 377 of 1,152 miss, by drift, as the phase ramps across
the 50 ps zero bin (:doc:`failures/tdc-zero-bin-width`). The loop bench's ten-cycle runs
show larger preset errors than 0.1 code, 0.16 to 0.21 code by the bench's estimate and
0.29 to 0.36 code by a model fit (:doc:`failures/loop-fast-held-offset`), and at 0.2 code
nearly every case misses on the mean word, because kp holds the offset at 1.7 steps.

The model has no cycle slips. It refuses a phase error of half a reference period, where
its sampling no longer holds, and the TDC saturates long before that.
