Ring noise
==========

``cauvet.ring_noise`` estimates the DCO's open-loop phase noise and the random deviation of
each of its periods, which the loop model adds to every DCO period of a locked run. ngspice has
no periodic noise analysis and its devices are silent in a transient, so every figure here is an
estimate (model). The ring's sensitivity to charge at each node comes from small charge kicks in
one transient, the noise that each node receives comes from ``.noise`` at the bias points of the
running cycle, and the two are combined by the formulas of the impulse sensitivity function
(ISF). Every figure comes from the schematic (xschem netlists of ``make netlists``).

Deck
----

The kick run is the dco bench's bare DCO deck: the bias, the dco with the code retiming as the
load on p1a and p1b, and outbuf into the 200 fF clock root and the divider on dco_out, through
the same wires. The band and the fine code are static and the code lines drive the dco directly
through 1 kOhm and 4 fF each. en rises at 0.2 ns and the ring runs free for the dco bench's start
hold (20 ns at typ, 30 ns at slow), so that vbn and vbp reach the running ring's level. The dco
and its bias draw their supply through a 0 V source, which gives the ring's power. Every run uses
trap at a maximum step of 10 ps (200 steps a 2 ns period), as for any jitter figure.

Nodes
-----

The sensitivity is measured on one node of each kind of stage in the ring's path. The coarse
cells between cell 0 and the turn are alike, so one forward output and one return output in the
middle of the chain stand for all of them, and also for the span cell's output and ca_fast,
which are driven by the same kind of stage. fine1's two mixing outputs are alike as well, and
p1b stands for p1a, since it carried the larger share of L(1 MHz) in the run of 5d70e9e below
(0.032 against 0.010). fine2's tap and dco_out lie outside the ring. Their noise moves an edge of
dco_out once and does not accumulate, so it is not counted.

.. list-table:: Kicked nodes in band b
   :header-rows: 1

   * - Node
     - Stands for
     - Capacitance estimate
   * - ``xdco.xcoarse.forward_m``, m = b // 2 + 1
     - forward_1 to forward_(b+1) and the span cell's output (b + 2 nodes)
     - 20 fF
   * - ``xdco.xcoarse.return_m``, m = min(b // 2 + 1, b)
     - return_1 to return_b and ca_fast (b + 1 nodes)
     - 20 fF
   * - ``xdco.ca``, ``xdco.xfine1.cb``
     - fine1's ramps
     - 60 fF, 50 fF
   * - ``p1b``
     - fine1's mixing outputs p1a and p1b (2 nodes)
     - 45 fF
   * - ``xdco.xfine2.mix``, ``xdco.ring``
     - fine2's mixing node and its restoring inverter
     - 40 fF, 20 fF

In band 0 there is no return chain and the forward node also stands for ca_fast. The weights add
up to the 2b + 9 nodes of the ring's path. The capacitance is estimated from the schematic's gates,
drains and wires and only sizes the kick: q_max is defined as Vdd times this capacitance, and
since every figure depends on gamma / q_max = 2 pi dt / (T dq) alone, its accuracy moves no figure.

Impulse sensitivity
-------------------

``impulse_sensitivity(band, code, nodes=None, kicks=20, step=None, share=0.01,
period_estimate=None, groups=1, label="isf")`` kicks every node in turn in one transient. A kick
is a triangular current pulse of 10 ps base from a PWL current source, with a charge dq of 1 % of
the node's q_max (0.24 fC on a coarse node at typ). The kicks are 1 + 1/20 periods apart, so
that 20 of them step once round the period, and each is read from half a period after it, when
the ring has recovered (see Recovery below). The period for the kick times is the preset's, or a
short ``code_periods`` run when
none is given. The kicks alternate in sign, because a residual drift of the period (a few
hundredths of a picosecond a period, from the bias's slow settling and from the step) adds the
same advance to every kick and would otherwise read as gamma_dc.

Six undisturbed periods before the first kick and six after the last give the period at both ends,
and the expected edges of dco_out follow a period that moves linearly between them. After each
kick, every rise and fall of dco_out from half a period after the kick to the next kick (one or
two edges) gives the train's total advance (expected less actual time, positive when the edges
come early), and their mean is the kick's reading. A kick's own advance dt is the difference
from the reading before it, and

.. math::

   \Gamma(\varphi) = \pm \frac{2\pi\,dt}{T} \frac{q_{max}}{dq}

with the kick's sign. The phase is measured from a rise of dco_out on the train as the kicks before
it have moved it. The edges of one reading agree within ``mismatch_ps`` (zero for a reading of
one edge), which is printed. Each node's kicks must leave no gap of more than 2.5 steps round the
period.

Recovery
--------

A kick moves the edge that is passing the kicked node, and dco_out shows the move once that edge
has reached it. In the model bench's kick run at typ with the kicks still 2 + 1/10 periods apart
(band 5, code 21, schematic, the run "before" in :doc:`model_bench`), the reading of every edge
after each kick was set against the mean of the last rise and fall before the next kick. The
difference was 31 fs rms in the first eighth of a period, 22 to 26 fs up to half a period,
19 to 23 fs from half a period to one period and 15 to 21 fs after one period, which is the
scatter of a single edge's reading at the 10 ps step. Read again from half a period on with the
edges up to 1 + 1/10 periods after the kick, that run gave a white period jitter of 358.1 fs
against 343.2 fs and a flicker coefficient of 1.255e7 against 1.218e7 Hz^2, mostly from the
larger scatter of one or two edges against two. Halving the wait from a period to half a period
lets the kicks come one period and a step apart, 1.1 periods against 2.1 at 10 kicks a node.

Bias points for .noise
----------------------

An oscillator has no DC operating point. The ring's own DC equilibrium, with every stage at its
trip point, has every device conducting at once, which the running ring never does, so it is not
used. Instead, the kick run's last whole period before the first kick is sampled at 20 phases,
and ``node_noise(band, code, nodes=None, levels=None, label="noise")`` holds every node of the
ring's path, fine2's tap and dco_out at the waveform's value of one phase with a voltage source.
Every device then sits at the bias of that instant (the capacitive currents are left out), and
the internal nodes of the stacks, the bias, the divider and the retiming find their own levels.
The noise current into a node's holding source is read through a current-controlled voltage
source of 1 V/A, one ``.noise`` analysis a node and phase, at 10 kHz, 100 kHz, 1 MHz, 10 MHz and
100 MHz. The held nodes are short circuits for the noise, so a node's figure is the noise of the
devices that drive it. Each spectrum is fitted with S(f) = S_w + K / f (weighted by the relative
error), which gives the white part S_w (A^2/Hz) and the flicker coefficient K (A^2) at each phase.

The holding sources are part of the measurement only. The noise runs use the sparse solver,
because KLU breaks ``.noise``, and skip the direct iteration of the operating point
(``option noopiter``), which fails on this deck, with or without the divider and the retiming,
before gmin stepping finds the same point. The noise densities were the same to all printed
digits, in half the CPU time. They skip gmin stepping too (``option gminsteps=0``), so that source stepping alone
finds the point. On the deck of phase 0 at typ (band 5, code 21, eight analyses, from the model
bench's run before its cuts, schematic) that took 11.7 CPU s against 17.7 s, with every noise
density within 4e-7 of the run with gmin stepping. The same deck without the divider and the
retiming found no point by either kind of stepping (:doc:`failures/ring-noise-bare-noise-deck`).

Combination
-----------

``dco_noise(band, code, nodes=None, kicks=20, step=None, groups=1, period_estimate=None)`` resamples
each node's gamma onto the 20 noise phases and sums over the kicked nodes, each weighted by the
number of ring nodes it stands for (w). The white noise gives the rms jitter of one period,

.. math::

   \sigma_T^2 = \frac{T^3}{8\pi^2} \sum_{nodes} w \frac{\langle \Gamma^2 S_w \rangle}{q_{max}^2}

and the flicker noise gives the 1/f^3 region, L(f) = c / f^3, with

.. math::

   c = \sum_{nodes} w \frac{\langle \Gamma \sqrt{K} \rangle_{up}^2 + \langle \Gamma \sqrt{K} \rangle_{down}^2}{8\pi^2 q_{max}^2}

where the means run over the period, and the pull-up and the pull-down devices of a node are
taken as two independent flicker sources, each modulated over the period: a phase belongs to the
pull-up when the nearest mid-level crossing of the node is a rise. c is in Hz^2 when L is in 1/Hz.
The open-loop phase noise is

.. math::

   L(f) = \frac{c}{f^3} + \frac{\sigma_T^2}{T^3 f^2}

and is printed in dBc/Hz. A node's share is its own L(1 MHz) over the total.

Per-period noise for the loop model
-----------------------------------

``period_noise(count, period_s, white_period_jitter_s, flicker_phase_coefficient, seed)`` returns
count deviations (s) of successive periods with that L(f). White FM is independent normal samples
of sigma_T. Flicker FM is seeded white noise shaped through one FFT of the whole record to the
deviations' one-sided spectrum S_d(f) = 2 c T^4 / f, so the record is one period of the flicker
noise and its lowest frequency is 1 / (count T). The tests sum the deviations over five periods
(a 100 MHz reference cycle) and check the spectrum of the 8.4 ms record in half-decade bins from
10 kHz to 50 MHz against the requested one, folded at the reference, within 0.5 dB, and the phase
noise derived from it against L(f) within 0.7 dB below 10 MHz.

Hand run
--------

``SIGNOFF_CORNER=typ build/venv/bin/python -m cauvet.ring_noise`` finds the band and code of the
loop's preset near 500 MHz (``loop_bench.preset_codes``), or takes ``--band`` and ``--code`` (with
``--period`` in ps for the kick times), and prints ``name = value`` lines: the band, code and period,
``white_period_jitter_ps``, ``flicker_phase_coefficient``, ``phase_noise_100khz_dbc``,
``phase_noise_1mhz_dbc``, ``phase_noise_10mhz_dbc``, ``power_uw`` (dco and bias), ``fom_1mhz_dbc``,
``mismatch_ps``, each node's ``share_``, ``gamma_rms_`` and ``gamma_dc_``, the CPU time of every
ngspice run (``cpu_s_<run>``), the estimate's own CPU (``cpu_s_noise_estimate``) and the total
(``cpu_s``). ``--isf-only`` makes only the kick run, with ``--nodes`` and ``--share``, for the step
and linearity checks.

Results
-------

These runs, the step study, the linearity check and the model bench's estimate below were made
with the kicks two periods and a step apart, each read by the last rise and fall at least a
period after it, and with p1a and p1b kicked apart. Both runs are on the schematic, working tree on top of commit 5d70e9e, without
mismatch, with other designers' runs sharing the machine:
``SIGNOFF_CORNER=typ build/venv/bin/python -m cauvet.ring_noise --band 5 --code 21 --period 2000.06``
and ``SIGNOFF_CORNER=slow build/venv/bin/python -m cauvet.ring_noise --band 2 --code 19 --period 2003.13``.
The bands, codes and periods are those that the plain hand run (no options) found through the loop
preset at each corner. Every figure is an estimate (model). The phase noise is the free-running
DCO's, before the loop high-passes it.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ (band 5, code 21)
     - slow (band 2, code 19)
   * - period_ps (kick run)
     - 2000.06
     - 2003.13
   * - white_period_jitter_ps
     - 0.388
     - 0.523
   * - flicker_phase_coefficient (Hz^2)
     - 3.11e7
     - 8.54e7
   * - phase_noise_100khz_dbc
     - -74.8
     - -70.5
   * - phase_noise_1mhz_dbc
     - -103.0
     - -99.2
   * - phase_noise_10mhz_dbc
     - -126.6
     - -123.7
   * - power_uw (dco and bias)
     - 1,059
     - 758
   * - fom_1mhz_dbc
     - -156.7
     - -154.4
   * - mismatch_ps
     - 0.082
     - 0.030

Slow is the worse corner, by 3.8 dB at 1 MHz. The flicker term is the larger one below about
2.5 MHz at slow (c / f^3 equals the white term at f = c T^3 / sigma_T^2) and 1.7 MHz at typ,
so at the loop's 5 MHz bandwidth the white term sets most of what the loop passes.
The figure of merit, -156.7 dBc/Hz at typ and -154.4 dBc/Hz at slow, is a sanity check only. It
lies in the range that CMOS ring oscillators commonly reach (about -150 to -165 dBc/Hz), and no
figure is taken from it.

.. list-table:: Gamma and shares of L(1 MHz)
   :header-rows: 1

   * - Node (weight typ, slow)
     - gamma_rms typ
     - gamma_dc typ
     - share typ
     - gamma_rms slow
     - gamma_dc slow
     - share slow
   * - forward_3 typ, forward_2 slow (7, 4)
     - 0.025
     - +0.012
     - 0.120
     - 0.036
     - -0.006
     - 0.318
   * - return_3 typ, return_2 slow (6, 3)
     - 0.035
     - +0.006
     - 0.377
     - 0.043
     - -0.004
     - 0.179
   * - ca (1)
     - 0.136
     - -0.018
     - 0.240
     - 0.250
     - -0.048
     - 0.265
   * - cb (1)
     - 0.053
     - -0.005
     - 0.041
     - 0.073
     - -0.011
     - 0.026
   * - p1a (1)
     - 0.025
     - -0.006
     - 0.010
     - 0.059
     - -0.009
     - 0.048
   * - p1b (1)
     - 0.037
     - -0.009
     - 0.032
     - 0.036
     - -0.008
     - 0.018
   * - mix (1)
     - 0.041
     - -0.002
     - 0.059
     - 0.064
     - -0.009
     - 0.090
   * - ring (1)
     - 0.037
     - -0.013
     - 0.122
     - 0.055
     - -0.008
     - 0.056

gamma is normalised to q_max = Vdd times the capacitance estimate, so its size between nodes of
different estimates says little. fine1's starved ramp ca carries a quarter of the noise with one
node, and the coarse chain carries between a third and a half.

CPU time
--------

.. list-table::
   :header-rows: 1

   * - Run
     - typ (CPU s)
     - slow (CPU s)
   * - kick run (``isf_band<b>_code<c>``, 8 nodes x 20 kicks, 705 ns and 716 ns)
     - 1,115
     - 1,018
   * - ``.noise`` run (``noise_band<b>_code<c>``, 20 phases x 8 nodes)
     - 249
     - 313
   * - the estimate (``cpu_s_noise_estimate``)
     - 1,364
     - 1,331
   * - the loop preset of the plain hand run (``periods_band*``)
     - 150
     - 103

The estimate is more than ten times over the 120 s a corner that the model bench allows
(:doc:`failures/ring-noise-cpu-time`).

Step study
----------

The kick run was repeated at typ and at slow on two nodes, ca and the middle forward node, at
the 10 ps step and at 5 ps, with the same kick schedule at both steps (schematic, working tree on
top of 5d70e9e). The commands were
``SIGNOFF_CORNER=typ SIGNOFF_DIR=build/runs/ring_noise_typ_step10 build/venv/bin/python -m cauvet.ring_noise --band 5 --code 21 --period 2000.06 --nodes xdco.ca,xdco.xcoarse.forward_3 --isf-only``,
the same with ``--step 5`` and its own ``SIGNOFF_DIR``, and at slow ``--band 2 --code 19 --period 2003.13
--nodes xdco.ca,xdco.xcoarse.forward_2``.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, 10 ps
     - typ, 5 ps
     - slow, 10 ps
     - slow, 5 ps
   * - period_ps
     - 2000.06
     - 1997.22
     - 2003.13
     - 2002.00
   * - gamma_rms_ca
     - 0.1272
     - 0.1301
     - 0.2503
     - 0.2477
   * - gamma_dc_ca
     - -0.0028
     - -0.0169
     - -0.0480
     - -0.0414
   * - gamma_rms of the forward node
     - 0.0253
     - 0.0228
     - 0.0375
     - 0.0389
   * - gamma_dc of the forward node
     - +0.0047
     - +0.0012
     - -0.0063
     - +0.0011
   * - mismatch_ps
     - 0.068
     - 0.018
     - 0.029
     - 0.013
   * - CPU s
     - 321
     - 532
     - 291
     - 551

Halving the step moves gamma_rms by +2.3 % (ca) and -10 % (forward node) at typ, and by -1.0 %
and +3.7 % at slow. The white term goes with gamma_rms squared, and the coarse chain carries about
half of L(1 MHz), so the per-period jitter moves by about 5 % at typ and 2 % at slow. As a rough
check outside the loop model, the open-loop L(f) above through a first-order high-pass at the
loop's 5 MHz bandwidth integrates to 1.6 ps rms at typ and 2.5 ps at slow from 10 kHz to 50 MHz,
against the 4 ps of the jitter budget for this term, so a tenth of the margin is 0.24 ps and 0.15 ps,
and the step moves the figure by about 0.08 ps and 0.05 ps. The step holds. The loop model's own
integration is the figure that counts. gamma_dc moves by up to 0.014 between the steps, which is
the size of its spread between two kick schedules at one step (ca at typ gave -0.018 in the whole
run and -0.003 in the two-node run), so the flicker coefficient is known to a few dB only.

Linearity
---------

The two-node kick run at typ was repeated with twice the charge (``--share 0.02``, 10 ps,
``SIGNOFF_DIR=build/runs/ring_noise_typ_share2``). gamma_rms of ca moved from 0.1272 to 0.1270
(0.2 %), inside the 5 % that a linear response is allowed here. gamma_rms of forward_3 moved from
0.0253 to 0.0201 (-21 %), outside it. The coarse nodes' advances of about 0.08 ps a kick at 1 %
lie near the run's numerical scatter (a few hundredths of a picosecond a reading), which adds to
gamma_rms in quadrature and shrinks with a larger kick (:doc:`failures/ring-noise-kick-floor`). The
coarse nodes' white term, and so the estimate, is therefore high by about 1 dB at typ.

Limitations
-----------

- One node stands for each kind of coarse stage, and the ramp and mixing nodes are measured once
  each. Nodes of one kind are taken to share their sensitivity and noise.
- The bias's own noise reaches every starved stage at once, but each node's noise is counted as
  independent of the others'.
- The noise is sampled at 20 phases (100 ps apart) without the capacitive currents, and gamma is
  sampled at 20 phases and interpolated onto them.
- The estimate has no mismatch and is made at one band and code a corner.

The model bench's estimate
--------------------------

The model bench runs ``dco_noise`` with 10 kicks a node and 10 phases of the cycle for
``.noise``, half of the defaults above, for its CPU budget. At typ, band 5, code 21
(``SIGNOFF_CORNER=typ python -m cauvet.ring_noise --band 5 --code 21 --kicks 10 --phases 10
--groups 2 --period 2000``, working tree on top of commit 5d70e9e, schematic) it gave the
estimates below beside those of the default run.

.. list-table::
   :header-rows: 1

   * - Figure
     - 20 kicks, 20 phases
     - 10 kicks, 10 phases
   * - white_period_jitter_ps
     - 0.388
     - 0.451
   * - flicker_phase_coefficient (Hz^2)
     - 3.11e7
     - 1.66e7
   * - phase_noise_100khz_dbc
     - -74.8
     - -77.2
   * - phase_noise_1mhz_dbc
     - -103.0
     - -103.8
   * - CPU (s)
     - 1,364
     - 862

The white jitter reads 16 % higher and the flicker coefficient 2.7 dB lower with half the
points. The flicker part rests on gamma_dc, which is known to a few dB only (see above). Going on
to 8 kicks and 8 phases moved the white jitter by -26 % in the model bench at typ, so the bench
stays at 10 (:doc:`failures/model-bench-eight-kicks`).
