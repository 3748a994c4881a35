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

The ``.ic`` was in commit b3651cc and is not in the bench now. In a ``.ci/run`` of
commit 5335b74 with it, the fast closed loop was still running after 31 CPU minutes
when the run was stopped, which is too long for the sign-off run. The same run's
quiet runs measured a loop period of 1,092 ps at typ and 1,567 ps at slow against the
bare DCO's 1,997 and 1,998 ps, the presets clamped at code 63.999, and neither loop
locked. The next ``.ci/run``, of commit d389f8a without the ``.ic``, measured the same
two periods, so the ``.ic`` is not their cause. Runs of the same loop bench by hand
(``python -m cauvet.loop_bench`` at typ, with the two-half TDC of commit d4dde31 and
the ``.ic``) measured 1,998 ps. The cause of the short periods is not found yet, and
the ring's waveforms in those runs were not examined.
