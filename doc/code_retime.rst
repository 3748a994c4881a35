Code line retiming
==================

The fine code lines from the logic reach the DCO through 24 flip-flops in the analog
macro (``spice/code_retime.spice``), one a line, each a kit ``sg13g2_dfrbpq_1`` cleared
by rst_n. The flops of a fine stage are clocked by the ring edge that has just left that
stage, so the stage's lines change while it carries no edge. The coarse lines and en
change only while the ring is stopped and are not retimed.

.. list-table::
   :header-rows: 1

   * - Stage
     - Lines
     - Clock
     - The lines must land before
   * - fine1
     - f1a, f1b (16 flops)
     - p1b rising, through a ``sg13g2_buf_4`` tap in the dco
     - the next edge reaches fine1's ramp drivers, one fine2 delay and one coarse delay
       after p1b
   * - fine2
     - f2 (8 flops)
     - dco_out rising, through a ``sg13g2_buf_4`` tap in the dco
     - the next edge reaches p1a and p1b, one coarse delay and one fine1 delay after
       dco_out

Each tap drives its flops' clocks directly (100 um and 60 um of wire). A dummy
``sg13g2_buf_4`` on p1a loads fine2's two inputs equally. The three taps are
part of the dco level, so the dco bench and the loop's preset measure the ring with
the same loads as the macro.

The taps load the ring. Band 0 at code 0 ran at 1,118.2 ps at typ, 1,604.0 ps (623.4 MHz)
at slow and 801.2 ps at fast in the band ends of the ``--margins`` runs below (10 ps
maximum step), against 1,092.7, 1,568.5 (637.6 MHz) and 781.7 ps without the taps in the
hand runs of the stage edges (5 ps step). That takes about 14 MHz from range_high's
margin at slow and adds to ``t0-budget``.

Timing
------

Each stage carries a rising and a falling edge every period. The flops take one of them,
the rising edge at p1b and at dco_out, and the lines land in the quiet time that
follows it, before the falling edge launched by that rise of dco_out reaches the stage.
That edge is then the first to pass both stages with the new lines, because fine1's lines
change after the edge before it has left fine1 and fine2's after it has left fine2. No
edge sees fine1's new lines with fine2's old ones, which gave the code 31 of DR-25.

Both sets of flops must take the same word. The logic's lines change a fixed delay after
a rising edge of dco_out (the divider's dith_clk, the code flop and the path to the
macro, 420 to 490 ps at typ in the loop deck), and the two captures of a period lie
within one fine2 delay before the next rising edge. The lines must therefore settle
within the shortest period less the fine2 delay and the flop's setup time after a rising
edge of dco_out, about 600 ps at fast in band 0 (782 ps period). This is a constraint on
the logic's output path for the flow. The lines are the code map's output of the code
flop in the dith_clk domain, so the retimed value is a word that the filter wrote, and
the three hold words of DR-18 are unchanged.

The crossing test (``make -f mk/logic.mk test-crossing``) models the flops with ring
taps derived from dith_clk (the ring's rise 150 ps before each rising dith_clk edge and
once between them, p1b 140 ps before that) and checks at every capture that both stages
took the same word and that the retimed code is a word written lately. A ring rising
50 ps after dith_clk instead makes it fail (``test_crossing_retiming_capture_straddles_change``).

Choice of the register
----------------------

The register could also sit in the logic, clocked by a tap that the macro exports. The
flop is the same kit cell in either place, but in the logic its launch adds the tap's
route and kit buffer out of the macro and the line's route and kit buffer back, two
buffer delays (the tap's ``sg13g2_buf_1`` alone took 96 ps at slow in the deck below). In the loop deck it would also be
simulated as d_cosim's fixed 150 ps, which does not follow the corner, although the kit
flop's clock to output alone is 287 ps at slow. The window is short: from the middle of
p1b's rise to the start of fine1's next ramp edge there are about 200 ps at fast in band
0, 310 ps at typ and 440 ps at slow (stage edges of the bare DCO at band 0, code 0, read
from a 14 ns transient of the dco bench's deck at a 5 ps step, a hand run that is not
kept). The flops therefore sit in the macro beside the dco, where their whole launch is
simulated on transistors and scales with the ring.

A deck of the retiming block alone at slow, driven by a 60 ps edge in place of p1b and
loaded as the lines are, gives 448 ps from p1b to the middle of a retimed line and 524 ps
to the middle of its complement inside fine1 (the complement inverters are in the fine
sheets). The first attempt, with a ``sg13g2_buf_1`` tap and a clock driver, took 635 ps
(:doc:`failures/code-line-attempt-1`).

The flops add 768 transistors to each transistor deck of the loop bench (about 2,200
before), and their clocks switch every period. ``make loop`` at typ on the first attempt
(commit 64d4f95, the same flops behind a ``sg13g2_buf_1`` tap and a clock driver) took
3,558 CPU s, against 1,624 to 1,823 s before the retiming. The machine was loaded by
other runs, which inflates the figure: the settling run, which the retiming does not
touch, took 1,426 s of elapsed time against 863 CPU s alone, while the transistor run
took 2,169 s and the quiet run 769 s against 635 s and 245 s alone. The retimed loop bench
has not been timed alone. At about twice its former CPU time it would take the whole CI
past its 60 minutes, so the cost must be recovered before the sign-off run carries it.

Printed figures
---------------

A change of a stage's lines runs from the first line (retimed line or its local
complement inside the stage) leaving 10 % of its swing to the last one passing 90 %.
The stage's edges run from 20 % to 80 % of the supply on the nodes of its tri-state
buffers: the ramp nodes and both mixing nodes for fine1, and p1a, p1b and the mixing
node for fine2. The margin of a change is the smaller of the time from the lines'
settling to the start of the next edge and the time from the end of the previous edge
to the lines' first move, over every node of the stage. A negative margin is a change
that met an edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Meaning
   * - ``fine1_line_margin_ps``, ``fine2_line_margin_ps``
     - dco, loop
     - worst margin over the changes of the run
   * - ``fine1_change_to_edge_ps``, ``fine2_change_to_edge_ps``
     - dco, loop
     - shortest time from the last line's 50 % crossing to the middle of the stage's next
       edge
   * - ``fine1_line_changes``, ``fine2_line_changes``
     - dco, loop
     - changes judged; the margin is printed only when there is one

The loop bench judges the changes of its ten-cycle transistor run (N = 5, its preset
band) after the bias has settled, and ``make loop-whole`` those of its 46 cycles with the
prefix ``whole_``. The dco bench runs one more deck in its swept band, the band nearest
500 MHz: the lines of the logic are driven at the falling edge of dco_out after a rise,
half a period after it, through the flops, with the codes that a loop locked at 2.000 ns
visits (the nearest code, its upper neighbour and the nearest crossing of eight codes,
which moves fine1's lines). ``python -m cauvet.dco_bench --margins`` runs only the
band ends and that deck for the lock bands of N = 4, 5 and 6, found as the loop's
preset finds them, and prints the figures with the suffix ``_n4``, ``_n5`` and ``_n6``.
No row judges these figures.

Margins
-------

The margins below come from ``SIGNOFF_CORNER=CORNER python -m cauvet.dco_bench --margins``
on commit c9f9e91 (schematic, no mismatch, the dco bench's 10 ps maximum step), run by
hand at each corner. Their step has not been halved, so their numerical error is not
known. The lock bands are those that the loop's preset search picks.

.. list-table::
   :header-rows: 1

   * - Corner
     - N
     - Band
     - fine1 margin
     - fine2 margin
   * - typ
     - 4
     - 6
     - 319.4 ps
     - 303.2 ps
   * - typ
     - 5
     - 4
     - 306.5 ps
     - 303.3 ps
   * - typ
     - 6
     - 2
     - 117.2 ps
     - 258.3 ps
   * - slow
     - 4
     - 2
     - 176.8 ps
     - 426.6 ps
   * - slow
     - 5
     - 1
     - 33.3 ps
     - 179.6 ps
   * - slow
     - 6
     - 0
     - -111.0 ps
     - 13.4 ps
   * - fast
     - 4
     - 11
     - 223.6 ps
     - 217.3 ps
   * - fast
     - 5
     - 8
     - 205.5 ps
     - 217.1 ps
   * - fast
     - 6
     - 5
     - 228.4 ps
     - 217.5 ps

Every lock band is clear except band 0 at slow, the lock band of N = 6, where fine1's
lines land inside its next ramp edge. That stands in the pending list
(:doc:`failures/code-line-attempt-2`). The CPU time of these runs was 665 s at typ, 791 s at slow and
672 s at fast (band ends and three margin decks).

``signoff sim signoff/cauvet.toml dco --corner typ --samples 2 -j 1`` on commit
c9f9e91 (schematic, mismatch samples 1 and 2, band 4 swept) printed fine1 margins of 303.5
and 312.4 ps and fine2 margins of 303.1 and 301.8 ps.

``make loop`` at typ on commit 64d4f95 (the first attempt) locked (settling run phase
error 10.94 ps, right count and sign in the transistor run, -0.129 codes a TDC step). Its
transistor run held the lock code near 19.9 in band 4, so fine1's lines did not change,
and fine2's nine changes had a worst margin of 338.1 ps.
