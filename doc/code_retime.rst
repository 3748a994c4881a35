Code line retiming
==================

The fine code lines leave the logic a fixed delay after a rise of dco_out and reach the
DCO through the retiming block in the macro (``spice/code_retime.spice``, one
``spice/retime_bit.spice`` a line). The block takes the logic's word as p1b rises and hands
it to both fine stages as p1b falls, so each stage's lines change after the ring's rising
edge has left that stage and before its falling edge arrives. The coarse lines and en are not
retimed. They change while the ring is stopped, except at a track band step, where the coarse
lines change with the ring running at the same dith_clk edge as the fine code.

Only 14 of the 24 lines carry information: f1a_7 and f2_7 are always low, f1b_0 is always
high, and f1b_k equals f1a_(k-1). Seven bits therefore drive fine1 (each f1a_k bit also
drives f1b_(k+1)) and seven drive fine2. The logic's f1b lines, f1a_7 and f2_7 end at the
macro's ports.

Bit
---

Each bit is three latches on shared clock phases, 14 devices:

.. list-table::
   :header-rows: 1

   * - Latch
     - Open while
     - Device
     - Purpose
   * - input
     - capture is low
     - clocked inverter
     - takes the logic's line; closes as p1b rises
   * - middle
     - capture is high
     - pass gate and inverter
     - holds the word through the release
   * - output
     - release is high
     - pass gate and the line's driver (3/1.5 um)
     - changes the line as p1b falls

The latch nodes have no keepers. Each holds for at most half a ring period, and the
leakage of an off pass gate (0.14 nA at slow, from an operating point of the device alone)
moves a node by about 0.13 V over the half period of band 15 at slow. At the stopped ring's
operating point (p1b high) the off gates' leakage ties each node to its input, so the
operating point has one solution, which a latch with a keeper would not give.

Clocks
------

.. list-table::
   :header-rows: 1

   * - Phase
     - Made from
     - Drives
   * - tap_n
     - p1b through an inverter with a high trip point (6/0.3 um)
     - the nmos of fine1's output gates
   * - tap
     - tap_n through a kit inverter
     - the pmos of fine1's output gates
   * - capture_n, capture
     - tap through two kit inverters
     - the input and middle latches of every bit, and fine2's output gates

The nmos of an output gate passes a rising line's low level at once, and the pmos, an
inverter later, passes a falling line's high level, so falling lines land later than
rising ones. Driving the pmos from p1b itself landed them about 45 ps sooner at slow, but
each pmos's channel then loaded p1b by its bit's level, which moved p1b against p1a at
every fine1 step: the dco bench at typ gave a step ratio of 2.57 (commit 90768fd,
schematic). Only the tap loads p1b now, whatever the code. fine2's quiet time begins later
than fine1's, so its lines are released two inverters later, by capture_n.

p1a carries an equal inverter, so fine2's two inputs stay balanced. The dco bench carries
the block in every deck, so the bench and the loop's preset measure the ring with the
macro's loads.

Timing
------

The logic's lines change a fixed delay after a rise of dco_out. A rise of p1b reaches
dco_out through fine2 and the clock driver, and capture through four inverters, in every
band, so capture rises a fixed time after a rise of dco_out: the period less
``capture_lead_ps``, about 270 ps at typ, 400 ps at slow and 180 ps at fast in the lock
bands. The logic's lines must therefore move no sooner than that, plus the input latch's
hold, after a rise of dco_out, and settle a setup time before the next capture, a period
later. This is a constraint on the logic's output path for the flow, with a minimum as well
as a maximum delay. A capture on p1b's fall would lie half a period from it and move
through the logic's change as the band moves.

The quiet time after the rising edge is the wider one, because the ramps rise faster than
they fall. In band 0 at code 0 fine1 is quiet for 267, 181 and 122 ps after the rising edge
at slow, typ and fast, against 180, 132 and 88 ps after the falling edge (stage edges of
the bare ring of commit 5ce09ab at a 10 ps step, a hand run of the dco bench's deck that is
not kept). The three latches take the word on the edge that suits the logic and release
it on the edge that suits the stages.

Both stages' lines change after the same edge has left them, so the next edge is the first
to see the new word at both. No edge sees fine1's new lines with fine2's old ones.

The complement inverters inside fine1 and fine2 were minimum devices and took about 110 ps
at slow to follow a retimed line, most of a stage's change. They are 1.2/0.6 um now. They
are static, so the ring's timing does not change.

Loads on the ring
-----------------

The tap and its balance inverter add a 6/0.3 um inverter's gate to each of p1a and p1b.
Band 0 at code 0 runs at 952.6 ps at typ, 1,352.8 ps (739.2 MHz) at slow and 689.5 ps at
fast, against 945.4, 1,343.4 (744.4 MHz) and 683.2 ps without the block (``--margins`` runs
of commits 7e2500c and 2f02b73 against the dco bench on commit 72dc90d, schematic, 10 ps
step). The full dco bench at typ on commit 7e2500c (no mismatch) gave fine_step_ratio_max 1.66
(1.67 on commit 72dc90d), fine_span_min_steps 1.363 (1.354), band_overlap_min_codes 17 (16),
no reversal, duty 48.6 to 49.5 % (48.6 to 49.5 %) and slew ratios 1.37 and 4.24 (1.37 and
4.32). At slow on commit 2f02b73 it gave 1.58 (1.59), 1.385 (1.377), 17 (17), no reversal,
47.5 to 48.8 % (47.5 to 48.7 %) and 1.40 and 4.18 (1.40 and 4.28). At fast on commit 2f02b73 it gave 1.57 (1.51), 1.357 (1.351), 17 (17), no
reversal, 48.8 to 49.6 % (48.8 to 49.6 %) and 1.42 and 4.44 (1.43 and 4.46).

Margins
-------

The dco bench prints each stage's margin in the lock bands of N = 4, 5 and 6 with
``--margins`` (:doc:`dco_bench`), and the loop bench prints those of its ten-cycle run
(:doc:`loop_bench`). Since commit bf96add the dco bench's sweep itself runs through the
block, so its margins cover every change of the 64 codes in the swept band as well as the
N = 5 codes there; without mismatch they are 40.6, 67.0 and 25.3 ps for fine1 and 116.8,
161.3 and 86.5 ps for fine2 at typ, slow and fast (schematic, bands 5, 2 and 9; the fast
figures at the 10 ps sweep step). In the sign-off run of commit ea6f262 (``.ci/run`` in a
clean clone, schematic, 6.5 ps sweep step at fast) they are 33.4 to 45.0, 60.4 to 73.2 and
20.3 to 29.1 ps for fine1 and 110.9 to 119.3, 153.3 to 162.4 and 82.8 to 89.5 ps for fine2
over the five mismatch samples of each corner. Every margin is positive at typ, slow and fast without mismatch. The
smallest is fine1's in band 0 at slow (19.7 ps), the lock band of N = 6, where the next edge
comes soonest; fine2's are at least 88 ps.

In the sign-off run of commit ec2eb71 (``.ci/run`` in a clean clone, schematic) the dco
bench measured the margins with the codes of N = 5 in its swept band for every mismatch
sample, and the loop bench measured those of its ten-cycle runs. Every one is positive.
The margins with mismatch in the lock bands of N = 4 and 6 were not run.

.. list-table::
   :header-rows: 1

   * - Run
     - typ
     - slow
     - fast
   * - dco bench, fine1, samples 1 to 5
     - 46.0 to 55.3 ps
     - 74.8 to 80.2 ps
     - 19.6 to 35.8 ps
   * - dco bench, fine2, samples 1 to 5
     - 115.8 to 124.4 ps
     - 165.3 to 175.2 ps
     - 84.9 to 94.4 ps
   * - loop bench, fine2
     - 119.6 ps
     - 162.5 ps
     - 87.8 ps
   * - loop bench, capture setup and hold
     - 1,603.7 and 356.3 ps
     - 1,528.7 and 410.2 ps
     - 1,655.8 and 315.2 ps

The loop's ten-cycle runs changed no fine1 line, so the loop bench gives no fine1 margin.
