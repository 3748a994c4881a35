Divider bench read an edge cut off by the end of the record as a runt
=====================================================================

The divider bench counts the rising edges of fb and dith_clk at 30, 50 and 70 % of the
supply and calls any difference a runt. In the typ run at 2500 MHz (``make bench-divider``,
schematic) one record ended while
dith_clk was rising, between 50 and 70 % of the supply, so the three counts differed by
one and N = 4 was judged to miscount at every release phase although every interval was
right. The bench now counts edges only up to the last sample at which each signal lies
outside the 30 to 70 % band, so an edge in progress at the end of the record is left out
at every level. The same waveforms then count right at all eight phases.
