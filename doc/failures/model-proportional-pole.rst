Proportional-only loop read as unstable
=======================================

The first linear model always built the PI filter as (kp(z - 1) + ki)/(z - 1). With ki = 0 the
numerator and denominator then shared a root at z = 1, and the closed loop kept that root as a
pole on the unit circle. The stability check refused it, so a proportional loop with kp*g = 0.4
reported no bandwidth, and the gain search stopped with an error at N = 6. The filter's pole is now
left out of the polynomials when ki is zero, and the hand-computed bandwidths of the proportional
loop (4.94 MHz at kp*g = 0.2, 16.0 MHz at 0.4) are checked in the model tests.
