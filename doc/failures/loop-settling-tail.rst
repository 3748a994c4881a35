The transistor loop at typ had not finished settling when the run ended
=======================================================================

Started 400 ps late (11 TDC steps), the loop at typ crossed zero in 9 reference cycles,
undershot to -86 ps and then crept back at about 3 ps a cycle, so over the last 32 cycles
the means of the two halves differed by 42 ps against the 10 ps of the lock definition.
The integrator winds up while the large initial error decays, and with the crossing delay
the designed ki is only 0.028 of kp, so its tail outlasts the 46 cycles that fit in 30 CPU
minutes. A hand run started 280 ps late (8 TDC steps, short of the required 10) locked with a
drift of 1.9 ps. The cause is the
integrator's slow tail, and the fix belongs to the loop design (a filter that holds its
integrator while the TDC reads far from zero, or gains with a faster integral path and
their margin checked in the model), not to a longer run; the row stays pending until then.
