Coarse cell too slow at twice the minimum length
================================================

The first cell used l=0.26u on every ring device, with 1 um nmos and 2 um pmos in the multiplexer.
The ladder closed by an inverter chain gave a band step of 613 ps, so t_c was 306 ps against 100 ps.
At l=0.26u a fanout-of-one inverter measured 61 ps against 26 ps at l=0.13u, and a two-high stack
with two gate loads cannot reach 100 ps at that length.
The ring devices were moved to l=0.13u, which gave t_c = 145 ps. The static enable devices in each
stack were then made twice as wide as the ring devices, the en pmos of the NAND was cut to minimum,
and devices of 2 um and more were split into two fingers to halve their drain capacitance.
That brought the band step to 201 ps (t_c = 100 ps) at typ.
