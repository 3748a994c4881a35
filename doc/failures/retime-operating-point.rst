The retiming's latches left a dco deck without an operating point
=================================================================

The first ``.ci/run`` with the code retiming (commit 8bd08e0, clean clone, empty HOME,
schematic) ended SIGNOFF FAIL in 37.3 minutes on two runs; every other run gave its figures.

In the dco bench at fast with mismatch sample 3, the margins deck of band 9, the one deck
whose lines drive the dco through the retiming, found no operating point: KLU's gmin and
source stepping failed, and the transient operating point stopped with "timestep too
small". The same deck on the sparse solver failed the same way. The retiming's latch nodes
have no keepers, so at the stopped ring's operating point only the leakage of their off
pass gates fixes their levels, and with mismatch at fast the solver did not find them.
Every dco deck now gives those nodes and the retimed outputs a ``.nodeset`` taken from
the retiming's input levels (``cauvet.dco_bench.retime_nodeset``). With it the failed deck
converged on KLU by source stepping and ran its 20 pauses, and the whole dco bench on
that run's sample 3 header and netlist (commit 3935707, ``SIGNOFF_HEADER`` and
``SIGNOFF_NETLIST`` set by hand) ran every deck in 645 CPU s, with fine1's line margin at
34.3 ps and fine2's at 94.4 ps in band 9.

In the loop bench at fast the runs finished and the analysis stopped with "time is not
strictly increasing": the settling run's wrdata file held one time point twice, as ngspice
writes at some breakpoints. ``cauvet.spice.read_wrdata`` now drops the second row of a
repeated time point, as the dco bench already did, and fails when time runs backwards. On
that run's own files the analysis then gives lock at fast (settling phase error -2.83 ps,
slope -0.1195 codes a TDC step equal to the replay).

The operating point failed again once fb drove the PFD's input and dith_clk a kit buffer,
as in the macro (commit f58f563). In the ``.ci/run`` of commit aff755e (clean clone, empty
HOME, schematic) the margins decks of typ sample 2 (band 5) and fast sample 3 (band 9)
stopped with "trouble with node en", and at slow_cold the margins deck of band 2 did the
same without mismatch. Every failing start has the retiming driving the DCO with some
fine lines high. The first guess alone does not carry the stopped ring there, and which
solver setting finds the point moves with small changes of the deck. On the failing
decks, taken from those runs and run by hand:

.. list-table::
   :header-rows: 1

   * - Deck
     - KLU
     - KLU, ``rshunt=1e12``
     - sparse
   * - typ sample 2, band 5
     - fails
     - converges
     - converges
   * - fast sample 3, band 9
     - fails
     - converges (with clr high)
     - fails
   * - slow_cold, band 2
     - fails
     - converges (with clr high)
     - fails
   * - typ, band 5, no mismatch
     - converges
     - fails
     - not run

Without the PFD and the dith_clk buffer the fast sample 3 deck converged on KLU, and with
either of them alone it failed. The dco bench (``cauvet.dco_bench.run_deck``, commit
69410ed) therefore runs a deck that finds no operating point again with the next of four
settings: KLU, KLU with 1 TOhm from every node to ground (``rshunt``, about a picoampere),
the sparse solver, and the sparse solver with ``rshunt``. It prints ``retried_decks``, the
number of decks that needed a later setting, and names each with its setting. The typ
sample 2 deck run whole with ``rshunt`` on KLU and on the sparse solver gave the same
periods within 0.12 ps, with every edge 8.4 ps apart from the start, where the ring's start
falls on a pause whose instant follows the solver's steps.

In the ``.ci/run`` of commit 69410ed the fast sample 3 deck still failed on all four
settings, as it did by hand with the PFD's clr low (KLU with ``rshunt`` and the sparse
solver with ``rshunt``). The bench (commit 49e9812) now loads fb and dith_clk with the
estimated gate capacitance of the PFD's input and of the logic's buffer in place of the
instances. That deck then converged on KLU and ran its pauses, as the decks of the sign-off
run of ec2eb71 did with 5 fF on each. The divider bench keeps the real instances.

Earlier figures
---------------

The dco bench loads fb and dith_clk with the macro's wires (6 and 10 fF) and with 1.5 fF
for the PFD's input and 2 fF for the logic's input buffer.
