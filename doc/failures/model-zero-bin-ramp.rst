Integral gain at the margin bound left the phase ramping in the zero bin
========================================================================

With the gains of ``design_gains`` at its largest integral share (50 degrees at the worse
synchroniser outcome, ki near 0.04 kp), the DR-9 cases of ``tests/test_model.py`` with the
balanced TDC missed lock in 170 of 5,184 in the model, all but 19 of them at slow, with a
worst drift of 16.3 ps. The gear shift holds the integrator only while the TDC reads 3 steps
or more, so the last cycles of the approach at e = 1 and 2 still wind it up, by about
0.02 code. Once x is inside the zero bin (30 ps wide at slow) the TDC reads 0, nothing
returns that windup, and the phase ramps at N fine_step times the error, about 0.7 ps a
cycle, for the whole lock window. A longer gear window changed nothing, because the gear no
longer acts once the TDC reads under 3.

``loop_defaults`` now takes ki = 0.008 kp, which gives 61 to 65 degrees, and 9 of the same
5,184 cases miss, with a worst drift of 10.8 ps. Those are the two groups at N = 6 with the
taken outcome, where a preset error of 0.1 code is removed at ki a cycle while one TDC step
through kp only just exceeds it, so x crawls about 1 ps a cycle through the first count.
Integral shares from 0.004 kp to 0.01 kp all left 11 to 21 of 20,736 cases of a wider sweep
(16 phases, 6 lock codes) short of lock, and 0.015 kp already 254. The two groups stay in
the tests as expected misses.
