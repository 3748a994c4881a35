Retimed code lines clear every lock band (attempt 3)
====================================================

The fine lines were combinational after the code flop and moved a fixed time after a rise of
dco_out, so in some lock bands they met the stage they drive (:doc:`code-line-timing`).
Attempts 1 and 2 retimed them with kit flops and missed band 0 at slow
(:doc:`code-line-attempt-1`, :doc:`code-line-attempt-2`). The third attempt, on the ring of
:doc:`dco-t0-attempt-3`, puts 14 hand-drawn three-latch bits in the macro
(:doc:`../code_retime`). They take the logic's word as p1b rises and release it to both fine
stages as p1b falls, and every margin in the lock bands of N = 4, 5 and 6 is now positive at
typ, slow and fast without mismatch.

What was tried
--------------

A hand run of the bare ring in band 0 at codes 0 and 63 gave the stages' quiet times. fine1 is
quiet from the end of its edge (cb at low codes, p1a and p1b at high ones) to the next start
of ca, and that window follows p1b, not ca_fast: measured from ca_fast it moved by about
150 ps between codes 0 and 63 at slow, which left 83 ps common to both, so a clock before the
stage, as the plan suggested, could not serve every code. Measured from p1b the window is
the same at both codes, and it is wider after the rising edge (267 ps at slow) than after the
falling one (180 ps).

.. list-table::
   :header-rows: 1

   * - Step
     - Design
     - fine1 margin, band 0
     - Cause
   * - 1
     - two-latch flops on p1b's rise, kit buffer tap
     - -124.6 ps at slow
     - 470 ps from p1b to a line at slow: buffer 180 ps, slave node 150 ps
   * - 2
     - three latches released on p1b's fall, kit inverter tap
     - -379.9 ps at slow
     - 408 ps from p1b's fall to the complements, which took 110 ps at minimum size
   * - 3
     - high-trip tap inverter, wider output stage, complements 1.2/0.6 um
     - -61.7 ps at slow
     - falling lines 70 ps later than rising ones through the nmos
   * - 4
     - output gate pmos on p1b
     - 10.0, 3.9 and 1.9 ps at slow, typ and fast
     - lines land inside the window
   * - 5
     - step 4 with a wider tap and pmos (commit c7f34a9)
     - 71.3 ps at slow in the lock band of N = 6
     - fine_step_ratio_max 2.57 at typ: the pmos channels loaded p1b by the code
   * - 6
     - pmos on the tap's second inverter (commit 7e2500c)
     - 19.7 ps at slow in the lock band of N = 6
     - in the product

Steps 1 to 4 are short decks of band 0 (codes 0, 1, 7 and 8), not kept. A single latch would
not serve, because its open half period would let the logic's change through at a time the
logic sets. A capture on p1b's fall, which would need only two latches, lies half a period from
dco_out's rise and moves through the logic's change as the band moves. After step 5 a shared
pull-up switch on p1b was tried in place of the pmos and dropped: the bits' pull-ups shared
the switch's charge onto their output nodes before the release.

Result
------

``--margins`` at typ, slow and fast (schematic, no mismatch, 10 ps step, commits 7e2500c and
2f02b73):

.. list-table::
   :header-rows: 1

   * - N
     - typ: band, fine1, fine2
     - slow: band, fine1, fine2
     - fast: band, fine1, fine2
   * - 4
     - 7, 56.0, 120.7 ps
     - 4, 67.7, 163.7 ps
     - 12, 36.0, 88.2 ps
   * - 5
     - 5, 51.5, 120.8 ps
     - 2, 76.4, 177.1 ps
     - 9, 34.0, 88.1 ps
   * - 6
     - 3, 54.2, 120.6 ps
     - 0, 19.7, 169.7 ps
     - 6, 36.4, 88.3 ps

At slow, halving the step to 5 ps (commit 2f02b73) moved fine1's margins to 67.9, 76.6 and
19.9 ps and fine2's to 163.9, 165.2 and 169.7 ps; the 5 ps run found the N = 5 code one
higher (16), which moved fine2's margin there by 12 ps, less than a tenth of it. At fast
the 5 ps run moved fine1's margins by at most 0.6 ps and fine2's by up to 8.2 ps, at lock
codes one and two higher, just under a tenth of 88 ps. Typ was not rerun at 5 ps.

Band 0 at code 0 runs at 739.2 MHz at slow, against 744.4 MHz without the block and the
plan's 700 MHz. ``SIGNOFF_CORNER=typ SIGNOFF_DIR=<run folder> build/venv/bin/python -m
cauvet.loop_bench`` on commit 2f02b73 locked (``loop.locked`` 1, settling phase error
-0.52 ps) in 2,147 CPU s, against 1,974 to 2,100 s for the product's loop bench at typ in the
sign-off runs of commits 5496d0c and 020db74, and printed a worst fine2 margin of 119.0 ps
over 11 changes; its lock code did not cross a group of eight, so fine1's lines did not
move. The first design of this attempt (commit c7f34a9) took 1,947 CPU s and gave fine1
37.5 ps over 14 changes. Both ran with other runs loading the machine.

The bits hold 14 lines with 196 devices and 10 more for the tap and clocks, against
attempt 2's 24 kit flops (768 devices).

What is not done
----------------

The margins were not run with mismatch, on an extracted layout or at the range crossings,
and the loop with the retiming was run at typ only, so the capture's setup and hold against
the loop's own line changes are measured at typ alone (slow and fast have the capture's
place from the dco bench). The latch nodes have no keepers and rely on a ring period short
enough for leakage; a ring stopped for long lets them drift towards their inputs, which the
first edges after a restart correct. The logic's output path now has a minimum delay after
dco_out's rise as well as a maximum, which the flow has not timed.

Earlier figures
---------------

In the sign-off run of ea6f262 (schematic) the dco bench's sweep through the retiming judged
every change of its 64 codes and the N = 5 codes in the swept band. Over the mismatch runs
fine2's margins were 110.9 to 119.3, 153.3 to 162.4 and 82.8 to 89.5 ps at typ, slow and
fast. The loop bench's ten-cycle runs gave fine2 margins of 118.9, 162.5 and 87.8 ps, with
the capture's setup at 1,604.5, 1,526.6 and 1,655.7 ps and its hold at 355.8, 409.7 and
315.0 ps.

In the sign-off run of ec2eb71 the dco bench's margins with the codes of N = 5 in its swept
band were positive in all 15 mismatch runs (fine1 19.6 to 80.2 ps, fine2 84.9 to 175.2 ps).
The ten-cycle runs at typ, slow and fast gave fine2 margins of 119.6, 162.5 and 87.8 ps,
with the capture's setup at 1,603.7, 1,528.7 and 1,655.8 ps and its hold at 356.3, 410.2
and 315.2 ps.

DR-34 aims at 60 ps for fine1 at slow in band 0, the lock band of N = 6, with mismatch,
before and after fine1's extraction. Not yet run are the margins with mismatch in the lock
bands of N = 4 and 6, an extracted layout, and the flow's minimum and maximum delay on the
logic's fine-line outputs after dco_out's rise.
