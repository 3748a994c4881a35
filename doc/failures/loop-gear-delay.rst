Gear compared within the loop's delay
=====================================

The gear that ends once \|e[n]\| >= \|e[n-2]\| was first built to compare from the third
sample (n = 2). In the model's settling case at typ and fast (N = 4, 5 and 6, both
synchroniser outcomes, starts of +-10 and +-11 TDC steps, preset 0.1 code off the lock
code, 2,304 cases) 692 missed lock with ki at the 50 degree bound (18/4096 at N = 5),
most with a mean TDC word of 1.3 to 1.5 steps over the judged cycles, and 32 with
ki = 0.008 kp (mean words up to 1.06). From a start of -10 steps the words ran -10, -11,
-10: the loop's delay is 1.5 to 2.5 reference periods, so the third sample has not yet
seen kp's first correction, and its error is as large as the first. The gear ended there
in nearly every case, the integrator then took the whole approach, and the overshoot it
left decays with the integral time constant, longer than the 32-cycle window at the
larger ki.

In commit f227ab7 the comparison starts at the fifth sample (n = 4), the first whose sample two
before has seen kp's first correction at the longest delay. With ki = 0.008 kp none of
the 2,304 cases then misses (largest mean word 1.0), and with ki at the 50 degree bound
15 miss, by drift, as the phase ramps across the TDC's zero bin on the integrator's
residual (:doc:`model-zero-bin-ramp`). The filter, the model and the logic's Icarus test of that
commit use the same rule. It is not in the product, for the reason given in
:doc:`loop-fast-held-offset`.
