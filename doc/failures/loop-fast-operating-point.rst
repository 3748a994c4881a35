Loop deck's operating point did not converge at fast
====================================================

The loop deck starts with en low, so the bias is off and fine1's ramp nodes (ca_ramp, cb_ramp)
and fine2's mixing node have no DC path apart from sub-threshold leakage. ca_ramp sat near 0.6 V,
in the switching region of the tri-state inverters it drives, and p1a, p1b, dco_out and the
divider had no defined level. A 1 pS shunt on every node was enough to move p1a from 1.26 V to 0 V.
At fast (ff, 1.26 V, -40 C) Newton, gmin stepping and source stepping all failed, the transient
operating point converged once, and the second analog solve of the event alternation ended with
every node at NaN and "Transient op failed, timestep too small". The deck now holds the three nodes
with ``.ic`` at the stopped ring's levels (ramps low, mixing node high, so dco_out is low) for the
operating point only. It then converges by source stepping at fast and typ.

The ``.ic`` was first in commit b3651cc and was taken out in b386756 because the fast
closed loop of a ``.ci/run`` of commit 5335b74 was still running after 31 CPU minutes. That
run, and the next one without the ``.ic``, had lost their logic to a lowercased path (see
:doc:`loop-cosim-path`), so their run times and periods say nothing about the ``.ic``. It is
back in the loop deck, which runs on transistors for only ten reference cycles now (see
:doc:`../loop_bench`).

With the two-half TDC the ``.ic`` broke the operating point at slow instead: in the
``.ci/run`` of commit 8632a01 (two-run loop bench), the slow corner's run
with the reference held low failed with "Transient op failed, timestep too small" after
gmin and source stepping. The same deck cut to 200 ps converged at slow without the
``.ic``. The deck now gives the three nodes as a ``.nodeset``, a first guess that the
solver may leave. On 200 ps cuts of that run's decks it converged at typ and slow by the
transient operating point and at fast by source stepping.

With ``bias_en`` high from the start, as the loop repairs hold it, the first quiet deck at
fast (band 8, bare preset 11.04) found no operating point on the sparse solver. Gmin
stepping and source stepping failed, and the transient operating point then stopped with
"Transient op failed, timestep too small" and fine2's source nodes at NaN (83 s). The same
deck cut to 200 ps converged by the transient operating point on KLU (44 s), and on the
sparse solver with ``option rshunt=1e12`` (65 s). At typ and slow the sparse solver
converged by the transient operating point. In the sign-off run of commit 29ee27e, with the
0.2 fF/um wire loads on the PFD and divider, KLU failed at typ and fast instead
(:doc:`loop-repairs-attempt-2`).

Every corner of the transistor loop deck thus reaches its operating point only by the
transient operating point, and whether that succeeds turns with the solver and with small
changes of the deck. The loop bench runs its transistor decks on KLU. When KLU finds no
operating point it runs the same deck once more on the sparse solver, which gives the same
edges within 0.001 ps, and it prints for every deck the solver and the route that gave the
operating point. A deck that fails on both stops the bench.

With the present DCO and the PFD and divider at 0.2 fF/um (commit b873645), every deck of
the loop bench, the two quiet runs and the ten-cycle run included, found its operating
point on KLU by gmin stepping at typ, slow and fast, so the sparse retry did not run.
