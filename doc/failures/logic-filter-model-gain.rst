Filter model out of step after a gain change
============================================

The filter check in the logic test applied the integrator update of each sample right after the falling edge, with the gain in force at that moment. When the test then raised kp and ki, the filter applied the new ki on the next rising edge to the sample already taken, and the model did not, so y differed by 5*(255 - 25) in units of 2^-12. The model now integrates on the rising edge with the gain in force there, as the filter does.
