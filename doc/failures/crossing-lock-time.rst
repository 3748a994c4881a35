Lock time missed at the slow crossings
======================================

The model bench at the crossings (hand runs on commits 0e053ae and 6fa2cbb, model,
schematic blocks) locks every start at fast_hot (worst 6.15 us) and fast_wcs (5.57 us). At
slow_cold 6 of 64 starts at N = 5 miss lock, and at slow_bcs 4 at N = 4 and 4 at N = 5
(lock_time_us 20.00, the whole run).

The TDC has no zero bin there and reads one count over about 75 ps, so the lock detector
raises locked with words of -1 while the phase still drifts. In the start traced at
slow_cold the phase drifted 19 ps between the halves of the next 32 cycles, against the
lock definition's 10 ps (:doc:`../model_bench`). The fix belongs with the TDC
(``crossing-tdc-slow-cold`` and ``tdc-zero-bin`` in ``signoff/pending``, :doc:`crossing-tdc`,
:doc:`tdc-zero-bin-tracking`).
