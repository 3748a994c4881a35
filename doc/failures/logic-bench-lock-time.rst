Start-up past 10 us in the first logic
======================================

The first full run of the logic bench, on the first ``cauvet_ctrl`` (band step 48.5 codes,
design gains through acquisition and ki × 32 while the TDC saturated, the integrator loaded with
the mean y of the calibration's released samples), failed 22 of 52 cases. Twenty-one missed the
10 us limit for ``locked``: the cold starts at typ N = 5 and slow N = 5 and 6, the band cases of
DR-2 and DR-17, the calibration case at typ N = 5 (which then waited for lock), 12 of the 24
crossing phases and three of the four gain cases. The starts from reset that passed locked
between 6.2 and 10.0 us. A trace of typ, N = 5 showed three causes.

* Acquisition rang. With only ki widened while the TDC saturated, the integrator kept ramping a
  code a sample until the phase came back inside the TDC's range, so the fine code swung between
  0 and 36 for 130 samples.
* The ringing ended with the integrator 2.4 codes under the lock code and the error near 28
  steps, held there by kp, and ki = 4 took some 280 samples to bring the error within 4 steps.
  Acquisition took 414 samples against the plan's 300.
* The calibration loaded the integrator with 20.62 against a lock code of 19.69. While the
  filter was held the phase walked by the held word's offset, and the released samples that
  followed carried kp's correction of that walk, so their mean y lay 0.93 code high. Track then
  waited about 300 samples for ki to remove the offset before the lock detector's sum fell
  within its bound.

The logic then took kp × 2 and ki × 16 through acquisition, kp × 4 and ki × 32 while the TDC
saturated with the saturated integral gain halved at a reversal of the sign, and the calibration
offset the held word by a quarter code in turn and loaded the lock code from the mean held word
less 8192 D / G, which removes the walk (:doc:`../ctrl`). The start-up model still found starts
that hopped between bands or cycled with those gains, and the logic now takes ki × 8 through
acquisition and kp × 4 while the TDC saturates (:doc:`acquisition-band-hop`). On that logic the
cold starts of the logic bench lock within 3.7 to 6.7 us (sign-off run of 610fad0, RTL with
the model's plant).
