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
