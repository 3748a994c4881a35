Blocks
======

Cauvet's analog macro ``cauvet_analog`` contains the blocks below. Leaf blocks are xschem
schematics on sg13_lv devices with the reason for each size beside the device and an
estimated wire load on every internal net: its length times 0.2 fF/um, and 0.3 fF/um for
the interpolators' mixing nodes, the buffers' drain straps and the TDC's stage-to-stage
nets inside their dense banks. The sheets are drawn and edited in xschem.
``spice/dco.spice`` and ``spice/cauvet_analog.spice`` wire the leaves by hand, with the
wire loads between blocks at 0.2 fF/um.

.. list-table::
   :header-rows: 1
   :widths: 14 44 10

   * - Block
     - Ports, in order
     - Devices
   * - coarse
     - vdd vss osc_in en c_0 .. c_14 ca ca_fast vbn vbp
     - 237
   * - fine1
     - vdd vss ca ca_fast f1a_0 .. f1a_7 f1b_0 .. f1b_7 vbn vbp p1a p1b
     - 186
   * - fine2
     - vdd vss p1a p1b f2_0 .. f2_7 vbn vbp ring dco_out
     - 118
   * - bias
     - vdd vss en vbn vbp
     - 9
   * - pfd
     - vdd vss ref fb clr up dn
     - 34
   * - tdc
     - vdd vss up dn q_0 .. q_31 sign
     - 1186
   * - divider
     - vdd vss clk n_0 n_1 n_2 rst_n fb dith_clk
     - 74
   * - outbuf
     - vdd vss in out
     - 8
   * - dco
     - vdd vss en c_0 .. c_14 f1a_0 .. f1a_7 f1b_0 .. f1b_7 f2_0 .. f2_7 vbn vbp dco_out
     - 541

Oscillator
----------

The ring closes from fine2's restoring inverter (``ring`` in the dco level) to osc_in.
Every band passes an even number of inverting gates in the ladder and three in the fine
path (a fine1 bank, a fine2 bank and the restoring inverter), so the ring inverts once
overall. Its period is T = T0 + b S + f dT for band b (0 to 15) and fine code f (0 to 63).

The coarse stage is a ladder of 16 cells, each a 2-input NAND forward and an inverting MUX
back. Cell 0 always takes osc_in and en. It carries two MUXes on the same inputs: a
starved one (``ramp_cell``) whose output ca is fine1's ramp, and a fast one at half a
ladder cell's width whose output ca_fast feeds the span cell. Band b
sets c_k for k < b, and c_k enables the NAND of cell k+1 and makes the MUX of cell k take
the return from cell k+1. The NAND of every unused cell holds it static. With en low the
ring stops and every node settles, so a band is changed only with en low.

The fine code f = 8 m + l drives thermometers: f1a_k = (k < m), f1b_k = (k < m + 1) and
f2_k = (k < l), with f2_7 always low. fine1's span cell is a replica of cell 0 fed from
ca_fast, with one NAND-input load as trim, and its starved MUX gives cb, so ca and cb are
ramps of the same shape about 1.32 t_c apart and no ramp driver sits in the ring. fine1
interpolates between them with two banks of 8+8 tri-state inverters whose mixing nodes are
the outputs p1a and p1b (one eighth of the span apart). fine2 interpolates between p1a and
p1b with 8+8 starved tri-state inverters, so each enabled buffer adds a fixed current, and
a restoring inverter drives the ring node. Code complements are made locally. A
two-inverter clock driver in fine2 takes the ring node to dco_out, so outbuf and the
divider with their wires do not load the ring.

The bias mirrors the current of a replica of the coarse cell's pull-down into vbp and vbn,
so the ramps' slew tracks the coarse cell's delay over corners. The sources of the two
starved MUXes (2 x 16 um2 on vbp, 2 x 3.2 um2 on vbn) and of fine2's 16 buffers (25 and
12.5 um2) are the only gates on vbp and vbn. With en low the bias holds vbp at vdd and
vbn at vss.

Phase detector and TDC
----------------------

The PFD is a pair of resettable flip-flops with an AND and a reset delay that keeps both outputs high for about 400 ps at typ,
longer than the TDC's capture, and clr holds both outputs low.

The TDC has two identical halves. The up half's chain starts on up and is sampled on dn,
and the dn half's chain starts on dn and is sampled on up, so each start and each stop
passes one input through its own inverters and no gate ever sees up and dn switch
together. An earlier TDC took its start from a NOR and its stop from a NAND of up and dn,
and when the two rose within about 40 ps of each other the NOR came early and the NAND
late, so it never read zero (see :doc:`failures/tdc-start-stop`). Only the half whose
input led can count, because the other one samples before its own start. q_k is the OR
of the two halves' tap k, and sign is the up half's first tap, high when up rose first
(the feedback is late). With no count the sign is don't-care, because the decoded error
is zero.

Each chain has 32 stages and a dummy. A stage is one inverter, skewed for the edge it
passes, with a strong nmos in the even stages and a strong pmos in the odd ones, which
brings the step from 35 ps to about 20 ps at typ. The samplers are the TSPC samplers of
the first cut, which hold their output statically until the next sample, and odd taps are
sampled inverted. The small devices of a skewed stage reset the chain slowly, about 2.5 ns
at typ for 33 stages, well inside the 10 ns reference period. The stop path's first
inverter is sized to delay the sampler clocks so that the zero bin is about one step wide
and centred. The logic reads q and sign on the falling reference edge.

With the PFD at 0.2 fF/um, 6 fF on fb and 4 fF on up and dn (commit b873645, schematic),
the tdc bench's 1 ps delay sweep at typ reads zero from -17 to +1 ps of delay at the
sources and one count at -18 and at +2 ps, a bin from -17.5 to +1.5 ps (19 ps wide,
centred at -8.0 ps), where the same sweep read -9.5 to +9.5 ps with the PFD at
0.1 fF/um. The width holds and the bin moves. At zero delay fb reaches the PFD 4.95 ps
after ref, because fb's wire doubled while ref keeps the bench's 3 fF, and dn rises
97.6 ps after fb where up rises 94.2 ps after ref (85.8 and 85.5 ps before). Referred to
the PFD inputs the bin lies about 3 ps below zero. The runs were
``SIGNOFF_CORNER=typ python -m cauvet.tdc_bench --first -15 --step 1 --cycles 31 --jobs 2``
and the same from -35 ps with 20 cycles. Both stop on their tau fit, which a sweep of
zero and one counts cannot give, and the bin was read from their ngspice logs with
``cauvet.measure.tdc_zero_bin``. No sample was held wrong between the two samplers.

In the TDC sheets the chain, the samplers and the merge gates are vector instances on
bus labels, with one instance for the even and one for the odd positions where they
differ (``xs[0..32..2]`` from ``t_[0..32..2]`` to ``t_[1..33..2]``). xschem expands them
to the instance and net names the benches probe (``xs0``, ``t_1``, ``xq31``).

Divider and output buffer
-------------------------

The divider is a synchronous 3-bit twisted-ring counter of single-phase-clock flip-flops
with its next-state logic merged into their first stages, after the parallel-clocked
programmable counter of "An increment/decrement-adjustable counter-based digitally
controlled oscillator", section 3.2. Its terminal count reloads the count, fb rises once
every N clock cycles for N = 4, 5 and 6, rst_n resets every flip-flop asynchronously, and
a free-running toggle flip-flop gives dith_clk at half the DCO frequency. outbuf is a
chain of four tapered inverters into the 200 fF clock root.

The divider sheet draws the three state flip-flops as one vector instance (``xbit[2..0]``),
which expands to ``xbit2``, ``xbit1`` and ``xbit0``.

Logic
-----

The loop logic (``rtl/``) runs in two clock domains. In the reference domain the TDC word
is decoded into the error e, the count of ones with the TDC's sign, which must be
stable before the falling reference edge. The PI filter forms its output y = I - kp e
combinationally from e and the integrator I, so a late feedback edge lowers the code and
shortens the period. The filter computes with 12 fractional bits, and y carries 6 integer
and 10 fractional bits, clamped to codes 0 to 63 + 1023/1024. The falling edge writes y
into a hold word and updates the integrator to I - ki e, clamped the same way. The rising
edge does nothing in the filter. The path from q and sign through the decode and the
filter into the hold words and the integrator is half a reference period long and must be
timed in the flow.

clr falls on the first falling reference edge after reset. The filter takes e = 0 on that
edge, because the PFD has made no comparison yet, so the edge writes the preset into the
first hold word. Until that edge the preset stands in for the integrator, which keeps
every flip-flop's reset value constant. The release edge is cycle 0 of the gear window.
On every falling edge n < gear_cycles at which |e| is 3 steps or more the integrator is
held while kp acts as usual. After the window, or with gear_cycles at 0, the integrator
is updated on every edge.

The word crosses into the dith_clk domain through three hold words written in turn. Their
pointer is a 3-bit Johnson counter that advances with each write and names the newest
word: the states 000, 001, 011, 111, 110 and 100 name slots 0, 1, 2, 0, 1 and 2. Each bit
of the pointer passes two flip-flops clocked by dith_clk, and the reader selects the slot
that the second stage names. One bit changes a write, so a first flip-flop that goes
metastable resolves to the old or the new state and never names a third slot.

Let d0 be the first rising dith_clk edge after the write whose first flip-flop takes the
new state. The second stage takes it on the next edge (d1), and the modulator registers a
code from the new word on the edge after that (d2). The code at the DCO therefore moves 2
to 3 dith_clk periods after the write when the first flip-flop takes the first edge, and
3 to 4 periods after it when that flip-flop misses. A dith_clk edge at the instant of the
write counts as a miss in simulation. A slot is read from d1 after its write until d1
after the next write. At N = 4 its last read comes at most 25 ns after its write, and it
is rewritten 30 ns after it.

On every rising dith_clk edge the first-order sigma-delta modulator adds the word's 10
fractional bits to a 10-bit accumulator and registers the integer part plus the carry as
the fine code, so the mean code is y. Code 63 stays 63. The preset's integer part drives
the code until the first word has arrived. The code map turns the band and the fine code
into the DCO's thermometer lines.

.. list-table::
   :header-rows: 1

   * - Field
     - Width
     - Unit
   * - kp
     - 8
     - 2^-8 fine codes per TDC step
   * - ki
     - 8
     - 2^-12 fine codes per TDC step
   * - band
     - 4
     - band 0 to 15
   * - fine_preset
     - 16
     - 2^-10 fine codes, 0 to 63 + 1023/1024
   * - gear_cycles
     - 6
     - reference cycles from the release edge, 0 turns the gear shift off

``make -f mk/logic.mk test-logic`` runs ``tests/rtl/tb_logic.sv`` in Icarus. It checks the
decode, the code map, the reset with every output known, the filter against an integer
model of its fixed point (inside and after a gear window, with gear_cycles at 0 and 63, a
preset with a fraction and both clamps), and the modulator's mean code over 1024 dith_clk
cycles.

``make -f mk/logic.mk test-crossing`` runs ``tests/rtl/tb_crossing.sv`` through the whole
loop logic at N = 4, 5 and 6 with dith_clk's period exactly 20/N ns. The phase of its
rising edges after the rising reference edge takes 16 steps of a sixteenth of a period,
one of which puts an edge exactly on the write at the falling edge, and two more phases
1 ps either side of that one. The words cross 32.0 in both directions every cycle, and then move between
whole codes so that each change can be timed. The test checks that every code at the DCO
is the integer part, or the integer part plus one, of one of the last three words
written, and that codes move on rising dith_clk edges only. An event simulator resolves
every flip-flop cleanly and cannot show the race of a word rewritten while it is read, so
the test asserts the window instead. No slot may be written while the reader selects it,
nor within one dith_clk period after the reader left it, the edge that a late first
flip-flop adds. The test prints one ``latency`` line per N and phase for the model's
tests, timed on the write 120 ns after the release edge. In the simulation the first
flip-flop always takes the first edge after the write, and the code moved exactly two
dith_clk periods after that edge:

.. list-table::
   :header-rows: 1

   * - N
     - dith_clk period
     - Write to code change (tb_crossing, Icarus, RTL)
   * - 4
     - 5.000 ns
     - 10.001 to 15.000 ns
   * - 5
     - 4.000 ns
     - 8.001 to 12.000 ns
   * - 6
     - 3.333 ns
     - 6.668 to 10.000 ns

A first flip-flop that misses adds one dith_clk period to these figures.

``make -f mk/logic.mk loop-behav`` closes the loop on behavioural models
(``bench/loop_behav.sp``) with the logic in d_cosim. The models carry the first-cut
figures at typ: tau = 35 ps with no zero bin and a one-step bin from 0 to 65 ps either
side of zero (measured from -70 to +60 ps), and a fine step of 4.3 ps. With kp = 70,
ki = 40, gear_cycles = 32 and a preset of 35721/1024 codes, the behavioural loop started
396 ps (11 TDC steps) late and settled. Over the last 32 of its 100 reference cycles every phase error lay within
15.6 ps and the means of the two halves differed by 3.0 ps. These figures come from the
behavioural models, not from the schematic.
