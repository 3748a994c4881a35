Blocks
======

Cauvet's analog macro ``cauvet_analog`` contains the blocks below. Leaf blocks are xschem
schematics on sg13_lv devices with the reason for each size beside the device and an
estimated wire load (length times 0.1 fF/um) on every internal net. The sheets are written
by the scripts in ``xschem/gen``. ``spice/dco.spice`` and ``spice/cauvet_analog.spice``
wire the leaves by hand, with the wire loads between blocks.

.. list-table::
   :header-rows: 1
   :widths: 14 44 10

   * - Block
     - Ports, in order
     - Devices
   * - coarse
     - vdd vss osc_in en c_0 .. c_14 ca
     - 226
   * - fine1
     - vdd vss ca f1a_0 .. f1a_7 f1b_0 .. f1b_7 vbn vbp p1a p1b
     - 192
   * - fine2
     - vdd vss p1a p1b f2_0 .. f2_7 vbn vbp dco_out
     - 114
   * - bias
     - vdd vss en vbn vbp
     - 9
   * - pfd
     - vdd vss ref fb clr up dn
     - 34
   * - tdc
     - vdd vss up dn q_0 .. q_31 sign
     - 556
   * - divider
     - vdd vss clk n_0 n_1 n_2 rst_n fb dith_clk
     - 74
   * - outbuf
     - vdd vss in out
     - 8
   * - dco
     - vdd vss en c_0 .. c_14 f1a_0 .. f1a_7 f1b_0 .. f1b_7 f2_0 .. f2_7 vbn vbp dco_out
     - 532

Oscillator
----------

The ring closes from dco_out to osc_in with one inversion, which fine1 makes. Its period
is T = T0 + b S + f dT for band b (0 to 15) and fine code f (0 to 63).

The coarse stage is a ladder of 16 cells, each a 2-input NAND forward and an inverting MUX
back. Cell 0 always takes osc_in and en and drives ca from its MUX in every band. Band b
sets c_k for k < b, and c_k enables the NAND of cell k+1 and makes the MUX of cell k take
the return from cell k+1. The NAND of every unused cell holds it static. With en low the
ring stops and every node settles, so a band is changed only with en low.

The fine code f = 8 m + l drives thermometers: f1a_k = (k < m), f1b_k = (k < m + 1) and
f2_k = (k < l), with f2_7 always low. fine1 delays ca into cb through a replica of the
coarse cell with added gate loads, drives ca and cb through identical starved ramp
inverters so that the two inputs of each interpolator overlap, and interpolates between
them with two banks of 8+8 tri-state inverters (p1a and p1b, one eighth of the span
apart). fine2 interpolates between p1a and p1b with 8+8 starved tri-state inverters and a
restoring inverter. Code complements are made locally.

The bias mirrors the current of a replica of the coarse cell's pull-down into vbp and vbn,
so the starved stages' slew tracks the coarse cell's delay over corners. With en low it
holds vbp at vdd and vbn at vss.

Phase detector and TDC
----------------------

The PFD is a pair of resettable flip-flops with an AND and a reset delay that keeps both outputs high for about 400 ps at typ,
longer than the TDC's capture, and clr holds both outputs low. The TDC's 32-stage chain
starts on the first of up and dn and is sampled on the second by TSPC samplers that hold
their output statically until the next sample. q_k is high for every stage the start edge
passed, and sign is high when up rose first (the feedback is late). The logic reads both
on the falling reference edge.

Divider and output buffer
-------------------------

The divider is a synchronous 3-bit twisted-ring counter of single-phase-clock flip-flops
with its next-state logic merged into their first stages, after the parallel-clocked
programmable counter of "An increment/decrement-adjustable counter-based digitally
controlled oscillator", section 3.2. Its terminal count reloads the count, fb rises once
every N clock cycles for N = 4, 5 and 6, rst_n resets every flip-flop asynchronously, and
a free-running toggle flip-flop gives dith_clk at half the DCO frequency. outbuf is a
chain of four tapered inverters into the 200 fF clock root.

Logic
-----

The loop logic (``rtl/``) captures the TDC word on the falling reference edge and updates
the PI filter on the next rising edge. The filter's output (10 fractional bits) crosses
into the dith_clk domain through two hold words and a toggle strobe synchronised by two
flip-flops, and a first-order sigma-delta modulator on the fractional bits sets the fine
code on the third dith_clk edge after the reference edge. The preset band and fine code
and the gains enter through the fields that the register block drives.

.. list-table::
   :header-rows: 1

   * - Field
     - Width
     - Unit
   * - kp
     - 8
     - 2^-8 fine codes per TDC step
   * - ki
     - 8
     - 2^-12 fine codes per TDC step
   * - band
     - 4
     - band 0 to 15
   * - fine_preset
     - 6
     - fine code 0 to 63
