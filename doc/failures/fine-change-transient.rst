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

With the code retiming (commit bf96add, schematic, no mismatch, typ, band 5, 10 ps
step) the lines land after the edge has left each stage, and the disturbance is smaller
and one-sided: the first period after a change that enables more of fine1's units (7 to
8, 7 to 15, 15 to 16) reads 1.0 to 1.2 ps above the code's later periods, which agree
within 0.1 ps, while a change that disables fine1 units reads 0.1 to 0.3 ps long and a
change of fine2's lines alone at most 0.2 ps (:doc:`../dco_bench`). That a newly enabled
tri-state unit charges its stack node on its first edge would give this sign; it was not
shown by a run. The dco bench measures one period a code, as the loop applies them.
