Fine weights deck paired the two ends of a slew from different edges
====================================================================

The fine weights deck timed each slew from the first crossing of 90 % after a fixed time
to the first crossing of 10 % after the same time. At the slow_cold crossing (ss, 1.14 V,
-40 C) that time fell in the middle of a falling edge of fine2's mixing node, so the 10 %
crossing came from that edge and the 90 % crossing from the next one, and the slew over
spacing read -34. The deck now times the end of each slew from its own start. The typ
figures did not move.
