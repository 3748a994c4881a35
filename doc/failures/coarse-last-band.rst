Uneven band step into band 15
=============================

With cell 15's forward output loaded only by its own multiplexer and a short wire, the step from band 14
to band 15 measured 177 ps against 202 ps for the other bands, because cell 15's NAND had no next NAND
to drive. A pmos and an nmos of a cell's forward input, with their other terminals on the rails, and the
usual 1 fF of wire were then placed on forward_16. That overshot to 209 ps, because an unused cell's input
nmos has its source on a floating stack node rather than on vss. The dummy now copies an unused cell
exactly (M1 with its drain high, M3 over an off M4), and the step is 204 ps.
