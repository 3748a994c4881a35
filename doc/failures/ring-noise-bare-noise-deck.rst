Ring noise: the noise deck without the divider and the retiming
===============================================================

The ``.noise`` run spends most of its CPU time on the operating point of each analysis (about
1.7 s of 1.75 s at typ), which it finds by dynamic gmin stepping because the direct iteration
fails. The divider and the retiming connect to the ring only through held nodes (dco_out, p1a
and p1b) and to static lines, so they were taken out of the deck of phase 0 at typ (band 5,
code 21, from the model bench's run before the cuts, schematic) to let the direct iteration
converge. It did not. Without ``option noopiter`` the direct iteration, both kinds of gmin
stepping and source stepping failed, and ngspice went on to its transient operating point,
which had taken over a minute when the run was stopped. With ``option noopiter`` gmin stepping
and source stepping failed in the same way. The whole deck with its eight analyses had taken
17.7 CPU s.

The noise run keeps the whole deck. It skips gmin stepping instead (``option gminsteps=0``),
so that source stepping finds the operating point. On the same deck that took 11.7 CPU s, with
every noise density within 4e-7 of the run with gmin stepping (:doc:`../ring_noise`).
