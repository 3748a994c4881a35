Bench preset released at the DCO's own phase
============================================

The logic bench's first preset set BAND and FINE at the lock band and code, wrote GAIN and
skip_cal, and released FINE once the state read acquire. At typ, N = 5, the feedback edge was
then 4.7 ns early, where the DCO had happened to start after the power-up. The TDC saturated,
the widened integral gain pulled the frequency through several swings across the TDC's range,
and ``locked`` had not risen 150 cycles after the release. The preset's frequency was right, but
its phase was left to chance.

The bench now walks the phase to the case's start before the release. It holds FINE off the lock
code for as many cycles as move the phase error to the target at most 8 codes off, writes the
lock code again, and repeats until the error lies within 10 ps of the target. The preset then
starts where the loop bench starts (10 TDC steps late in ``bench_preset``), and ``locked`` rises
about 50 cycles after the release.
