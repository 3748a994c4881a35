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

The ``.ic`` was in commit b3651cc and was taken out again, because it is wrong. In
a ``.ci/run`` of commit 5335b74 with it, the quiet run at typ measured a loop period
of 1,092 ps against the bare DCO's 1,997 ps in the same bench. A period near half
the bare one points to two edges in flight in the ring after the held start, but the
ring's waveforms were not examined. The
preset was then clamped at code 63.999, and the loop did not lock at typ (27 slips,
drift 56.7 ps) or at slow (drift 434 ps, a period of 1,567 ps against 1,998 ps).
The fast closed loop was still running after 31 CPU minutes, when the run was
stopped. A start-up fix must leave exactly one edge in the ring, for example by
starting it from en with the nodes released, and the quiet run's period must be
checked against the bare DCO's at every corner.
