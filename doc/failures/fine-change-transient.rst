The first period after a fine1 change is off its settled value
==============================================================

With codes changed as the loop changes them, the full-scope dco bench of commit ab00d3e
(not in the product, see :doc:`dco-scope-cpu-time`) found one reversal at slow without
mismatch on the schematic: in band 0 the period after the change from code 7 to
code 8 was 0.74 ps shorter than code 7's, and the next step was 8.35 ps against a mean of
5.84 ps. Every band shows the same dip at that crossing of a group of eight, which moves
fine1's lines (2.2 ps against a mean of 4.2 ps in band 0 at typ).

A deck of band 0 at slow that holds some codes for several dith_clk periods showed that
the first period after a change of fine1's lines is not the settled period of its code.
Code 8 read 1,607.2 ps after the change from 7 and settled near 1,611.3 ps; code 7 read
1,629.6 ps after the change from 8 and then 1,608.9 ps. The change lands about 200 ps
before ca reaches fine1, and vbn and vbp do not move beyond their ripple, so neither a
change during an edge nor the bias explains it. The cause is not found yet, and the loop
will see the same disturbance at every change of fine1's lines.
