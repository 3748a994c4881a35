The lock transient showed a one-sample fine code of 31
======================================================

The first sign-off run's lock transient at typ showed the fine code jump from 23 to 31 for
a single sample at about 0.22 us. The plot decoded the code from the 24 code lines at
every saved time point, as 8 times the count of high f1a lines plus the count of high f2
lines. Between 23 and 24 one f1a line rises and all eight f2 lines fall, and the lines
reach the DCO through kit buffers with different loads. In the typ transistor loop with
the present logic, 38 code changes that moved several lines spread their crossings over
5.2 to 6.3 ps, and every change came 296 to 320 ps after a rising dith_clk edge. A time
point inside that spread after the f1a line had risen and before the f2 lines had fallen
read 3 times 8 plus 7, which is 31.

The code seen by the plot was therefore an artefact of sampling the lines inside their
skew, not a code that the logic wrote. The plot now reads the lines at dith_clk's falling
edges, half a dith_clk cycle after they change. Whether an interpolator was switching
inside those 6 ps was not measured, so the effect of the skew on the DCO's period is not
known. It is one candidate for the offset between the bare DCO's preset and the loop's
settled code (see :doc:`loop-first-cut-tdc`).
