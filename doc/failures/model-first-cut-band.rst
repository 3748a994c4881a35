The first-cut TDC cannot settle a ten-step phase error in the model
===================================================================

With the first-cut TDC the DR-9 cases of ``tests/test_model.py`` miss lock in 710 of 5,184
in the model (worst drift 26.6 ps), in 14 of the 18 groups of corner, ratio and outcome,
whatever the integral share: from ki = 0.005 kp to the 50 degree bound near 0.045 kp, 612 to
1,050 of the same cases missed. The TDC reads one count with the arbiter's sign from -70 to
+60 ps at typ (-105 to +90 ps at slow). The approach therefore runs 5 to 15 cycles at e = +1
or -1, the integrator is wound by ki in each of them and the proportional path cannot tell
60 ps from 5 ps, so x crawls back through the band inside the lock window. The fix is the
TDC with a zero bin about one tau wide (DR-12), with which 9 of the 5,184 cases miss (see
:doc:`model-zero-bin-ramp`). Until that TDC is measured and put in ``PLANTS``, the failing
groups stay in the tests as expected misses.
