Ring noise: a 1 % kick is near the numerical floor on the coarse nodes
======================================================================

The linearity check at typ (band 5, code 21, schematic, working tree on top of 5d70e9e) kicked ca
and forward_3 with 1 % and with 2 % of q_max. ca's gamma_rms agreed within 0.2 %, but forward_3's
fell from 0.0253 to 0.0201 (-21 %), against the 5 % allowed for a linear response. A 1 % kick on
a coarse node advances the ring by only about 0.08 ps, and each reading of the edge train
carries a numerical scatter of a few hundredths of a picosecond, because the step sets the
ring's period and moves it from one period to the next. The scatter adds to gamma_rms in
quadrature, and it halves against gamma with twice the charge. The coarse chain carries about
half of L(1 MHz), so the estimate is high by about 1 dB.

This is not fixed. A larger share for the coarse nodes, or a kick run at a smaller step, would
lower the floor, and both need a further linearity check first.
