Band moves waiting for an unsaturated TDC
=========================================

The acquisition's end test was moved from ``y`` to the integrator (DR-38), and the first version
also left samples with a saturated TDC out of the run of 16 at an end: such a sample neither
counted nor ended the run. The start-up model (``cauvet.startup`` on the plants of
``tests/cases``, working tree on top of commit d1def8a) was swept at typ, slow and fast, N = 4, 5
and 6, with the lock code of one band placed at 25 values from 0.3 to 62.7 codes, 8 DCO start
phases and both synchroniser outcomes (3,600 starts).

======================================== ============================ ===============================
sequencer                                worst lock time at the nine  starts that did not lock or set
                                         corner and ratio pairs       cal_fail
======================================== ============================ ===============================
end and window on ``y`` (commit d1def8a) 5.22 to 7.81 us              28 unlocked, 36 cal_fail
integrator, saturated samples left out   10.54 to 17.62 us            26 unlocked
integrator, every sample counted         5.79 to 8.06 us              24 unlocked
======================================== ============================ ===============================

With saturated samples left out, slow N = 5 with the lock code 20.25 in band 2 took band 1 in the
search, where the lock code is 63.5. The integrator reached its top word at sample 470 and stayed
there with the TDC saturated while the phase that the ramp had left behind came back at about
12 ps a cycle, so the 16 unsaturated samples came only as the phase passed through the TDC's
range, and the band moved at sample 866. The lock came at 10.9 us.

The saturated proportional kick is what held ``y`` at an end, and it does not reach the integrator,
so the test on the integrator alone is enough. The logic counts every valid sample at an end
(:doc:`../ctrl`). The 24 starts that still miss are slow starts with lock codes of 0.75 and 40.0,
near an integer, whose phase drifts inside the TDC's zero bin after locked has risen (DR-40, not
built yet).
