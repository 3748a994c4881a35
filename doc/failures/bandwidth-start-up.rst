Calibrated start-up gains spread the bandwidth
==============================================

The bandwidth rows are met with ``model.calibrate`` at the lock word on a DCO of one step,
inside the window of 3.75 to 6.25 MHz. The start-up model's calibrated gains, taken through
the linear loop at the DCO's step either side of each start's lock code, give 5.270 to
7.036, 4.248 to 6.005 and 3.347 to 7.539 MHz at typ, slow and fast in the sign-off run of
610fad0 (model, schematic blocks).

The calibration's 5-code steps read the mean step over the codes they span, while the loop
sees the step at its lock code, and the two differ where the fine step is uneven. The model
bench measures only the lock code's neighbours, so the steps further out are straight lines
between measured codes (:doc:`../model_bench`). The DCO over the calibration's whole span
has not been measured in the model bench.
