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

The ``.ic`` is in commit b3651cc and is not in the bench now. In a ``.ci/run`` of
commit 5335b74 with it, the fast loop's closed-loop deck was still running after
31 CPU minutes, 36 minutes into the loop bench, which would have run past the loop
bench's 45 minute limit and the 60 minutes of the whole run. The typ and slow loops
of that run had finished. The fix comes back once the loop bench's closed-loop run
at fast is short enough for the sign-off run. Until then the fast loop stops at its
operating point and its rows stay in the pending list.
