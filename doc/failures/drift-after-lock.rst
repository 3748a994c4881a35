Lock lost when temperature or supply moves after lock
=====================================================

Every bench locked once at a fixed corner, and none moved temperature or supply after lock.
The drift bench (:doc:`../drift_bench`) does: the bare DCO on transistors (``make
drift-points`` on commit 5308fd3, schematic) moves its period at a fixed band and code by -2.4 to
+4.5 % at typ between -40 and 125 C, by -9.7 to +12.0 % between 1.26 and 1.14 V, and by up to
-27.1 % (slow to -40 C and 1.26 V) and +29.2 % (fast to 125 C and 1.14 V) with both. A band is
about 9.5 % of the period and the 64 fine codes about 14 %.

With that move over 1 ms after lock, the start-up model of the logic (``make drift`` on commit
5308fd3, each corner's recorded plant, N = 4, 5 and 6, lock codes where the plant puts them and
at the calibration window's ends) holds lock in 28 of 108 cases; the other 80 lose lock 1 to 4
times and stop the DCO 1 to 5 times. The smallest move that loses lock is 0.98 % of the period
(fast, N = 4, lock code 5.77, to 125 C). The logic bench's ``end_loss`` and ``drift_loss``
cases push the lock code past a band's end and expect exactly this loss, so they pass on it.

Cause: after lock the loop follows a drift only with its fine code inside the band it locked in.
Band search and acquisition accept a lock code anywhere in the calibration window, 5.25 to
57.75 codes, so the room on one side can be about 1 % of the period. Past the band's end the
integrator sits at 0 or its top word for 16 samples, the lock detector clears locked and sets
lost, and the only way on is acquisition's band move, which holds en low for a reference cycle
(the DCO stops) and runs the calibration again. A band change with en high is not safe in the
ladder as built: the coarse lines are not retimed to the ring, and the cell that a band adds
starts from its held level (DR-42).

Fix: not built yet. The row ``drift_lock`` stands in ``signoff/pending`` with the sign-off's 36
cases (127 losses and stops). No attempt at a mend has been made.
