Retimed fine1 lines meet its ramps in band 0 at slow (attempt 2)
=================================================================

The second retiming of commit c9f9e91 drives each stage's flop clocks from one
``sg13g2_buf_4`` tap in the dco (p1b for fine1, dco_out for fine2). At slow the lock
bands of N = 4 and 5 are clear, and in band 0, the lock band of N = 6, fine1's lines
still land inside its next ramp edge
(``SIGNOFF_CORNER=slow python -m cauvet.dco_bench --margins``, schematic, no mismatch,
791 CPU s):

.. list-table::
   :header-rows: 1

   * - N (band)
     - fine1 margin
     - fine2 margin
   * - 4 (2)
     - 176.8 ps
     - 426.6 ps
   * - 5 (1)
     - 33.3 ps
     - 179.6 ps
   * - 6 (0)
     - -111.0 ps
     - 13.4 ps

fine1's quiet time after p1b is one fine2 delay and one coarse delay, about 450 ps at
slow in band 0, and its lines settle about 560 ps after p1b: 448 ps to the middle of a
retimed line through the tap and the kit flop (287 ps of it the flop's clock to output),
then the complement inverter inside fine1. No tap on fine1's output can give more time,
because the quiet time starts as fine1's edge ends.

The next attempt must shorten the path or lengthen the quiet time. Driving the
complements from the flops' own inverted outputs (``sg13g2_dfrbp_1``) would remove the
inverter inside fine1 (about 76 ps), which is a change to the fine1 sheet, and the ring's
resizing changes the coarse and fine2 delays that make up the quiet time. Neither is
done here.

The retiming of both attempts (commits ccf5d18 to 9348f40) is kept in the history and not
in the product. Besides band 0 at slow, its 24 flops took the loop bench at typ to
3,558 CPU s (``make loop`` on commit 64d4f95, locked, on a loaded machine) against about
1,600 s without them, which the sign-off's hour on 8 cores cannot carry with three
corners, and the buf_4 taps on p1a, p1b and dco_out slowed band 0 at code 0 at slow to
623.4 MHz (schematic, no mismatch) from about 637 MHz. The loop with the retiming was not
run at slow or fast. At typ and fast the lock bands of N = 4, 5 and 6 were clear (fine1 at
least +117.2 ps at typ in band 2 and +205.5 ps at fast, fine2 at least +258.3 and
+217.1 ps, ``python -m cauvet.dco_bench --margins`` on c9f9e91).
