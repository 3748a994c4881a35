The whole transistor loop drifts inside the zero bin at slow
============================================================

``SIGNOFF_CORNER=slow build/venv/bin/python -m cauvet.loop_bench --whole`` on commit
5ce09ab (schematic, no mismatch) pulls the phase in from 311 ps to the zero bin by
cycle 15, and the TDC reads zero from then to the end of the 46 cycles. The phase keeps
walking, from -10 ps at cycle 15 to -31 ps at cycle 46, so the two halves of the judged
32 cycles differ by 13.87 ps against the lock definition's 10 ps and ``whole_locked`` is 0.
The worst error is 33.2 ps, the mean TDC word 0.000 and the static phase error -20.0 ps.
The same run locks at typ (drift 0.75 ps) and at fast (1.91 ps).

The cause is the zero bin, 50 ps wide at slow against about 20 ps at typ. Inside it the
filter sees no error, so neither kp nor ki acts, and the integrator keeps the code it
held when the phase entered the bin. What remains of the preset's error and of the
integral taken during the pull-in, about 0.022 code at slow (0.7 ps a reference cycle at
a 6.29 ps fine step and N = 5), walks the phase across the bin. At typ the bin is narrow
enough that the same kind of residue stays within the drift limit, and at fast the TDC has
no zero bin and holds the phase by a +1/-1 limit cycle.

The settling run at slow locks because its behavioural DCO gives exactly the target period
at the preset, so it carries no residue to walk. The sign-off's lock_corners row stands on
the settling run and the ten-cycle run, as the specification allows, and is met; the whole
run shows that at slow the transistor loop does not hold the lock definition within
46 cycles.

The fix is the one of DR-12: a zero bin about one tau wide at every corner, which needs
the TDC's sampler to track its chain (``tdc-zero-bin``, three recorded attempts,
:doc:`tdc-zero-bin-tracking`). A narrower preset error does not remove the walk, because
the pull-in's integral leaves a residue of its own. Until the bin is mended the case stands
in the pending list, now as ``whole-run-corners``, which also holds the runs of commit
65e4b4e (:doc:`loop-whole-held-word`).
