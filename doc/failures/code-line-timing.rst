Code changes meet the interpolators' edges
==========================================

The full-scope dco bench of commit ab00d3e (not in the product, see
:doc:`dco-scope-cpu-time`) changes the fine code as the loop does, 160 ps after the
buffered dith_clk rises, through the lines' kit buffers. The lines then move 564 to 578 ps after a rising
edge of dco_out at typ and 722 to 740 ps at slow. In the lock bands of N = 4, 5 and 6 the
bench found changes that meet an edge at the stage they drive (schematic, no mismatch): fine1's ramp nodes at typ for N = 5 (band 4, margin -10 ps) and N = 6 (band 2,
-86 ps), and at slow for N = 4 (band 3, -83 ps) and N = 5 (band 1, -54 ps), and fine2's
mixing node at slow for N = 6 (band 0, -132 ps). This is the case of DR-25 and DR-29:
a time after dith_clk cannot keep clear of edges whose place in the cycle moves with the
band and the corner.

The fix is a retiming from the ring: each stage's lines change from an edge of the ring
chosen so that they land while that stage carries no edge, sized for band 0 at slow. Two
retimings with kit flops clocked from the ring were built and kept out of the product
(:doc:`code-line-attempt-1`, :doc:`code-line-attempt-2`). The third, in the product, takes the
logic's word as p1b rises and releases it to both stages as p1b falls
(:doc:`code-line-attempt-3`, :doc:`../code_retime`), and every margin in the lock bands of
N = 4, 5 and 6 is positive at typ, slow and fast without mismatch.
