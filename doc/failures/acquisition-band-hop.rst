Acquisition hopping between bands
=================================

The start-up model (``cauvet.startup`` on the plants of ``tests/cases``, working tree on top of
commit deaf662) was swept over 8 DCO start phases, 4 dith_clk delays and both synchroniser
outcomes at N = 4, 5 and 6, on the typ, slow and fast plants and on the typ plant with τ at 0.6,
0.8, 1.25 and 1.6 times its own and with both DCO steps at 0.85 and 1.15 times (2,592 starts).

With ki × 32 while the TDC saturated and the design gains otherwise, slow N = 4 never locked from
some phases. The band search took band 3, whose lock code is 52.9. The integrator ramped a code a
sample from 32, and the phase that the ramp left behind, most of a reference period, came back
only after the code had passed 63, so the band moved to 4 with the integrator shifted to 19.7.
There the lock code is 9.7, the ramp ran on to 0 and the band moved back: the hop of DR-2, made
by the ramp rather than by the band search.

Three further gain sets each failed some of the 2,592 starts, all by the same overshoot or by a
limit cycle of 8 to 10 samples in which the proportional path and the ramp threw the phase across
the TDC's range:

======================================================= ===========================================
acquisition gains (normal; while saturated)             starts that did not lock
======================================================= ===========================================
kp × 2, ki × 16; kp × 8, ki × 32                        typ N = 6 and fast N = 4, limit cycles
kp × 2, ki × 16; kp × 4, ki × 32, halved at a reversal  8 to 24 (τ × 0.6, τ × 1.25 and 1.6, slow N = 4)
kp × 1, ki × 16; kp × 4, ki × 32, halved at a reversal  4 to 8 (slow N = 4 and 5, τ × 0.6)
kp × 1, ki × 8; kp × 4, ki × 8                          none
======================================================= ===========================================

A grid of 72 sets was run, and the last one above is the logic's (:doc:`../ctrl`). Its overshoot
is bounded by the ramp's rate, a quarter code a sample at the design gains of N = 5. A denser
sweep of 16 phases, 8 delays and both outcomes on the three corners' plants, on the measured DCO
points of each corner (hand runs of ``model_blocks.dco_points`` on commit deaf662) and on the slow
plant with τ at 0.6 and 1.6 times locked every start within 8.0 us, with two exceptions that
acquisition does not cause. On the fast corner's measured DCO the synthetic TDC of that sweep read
two steps on each side of zero, and 16 to 71 of 256 starts at each N never raised locked. The
start that was traced held the phase within 22 ps with words of 2 and 3, which the lock
detector's window of 2 steps does not accept. On the slow plant at τ × 1.6 the zero bin is 58 ps
wide, and 11 to 24 starts at each N missed the lock definition in the 32 cycles after locked rose.
The two traced drifted 11 ps inside the zero bin, over the lock definition's 10 ps.
