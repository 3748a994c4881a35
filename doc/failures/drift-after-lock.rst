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

Fix (attempt 1, commit c5b69d2): track band steps. In track the sequencer steps the band by one
with en high once the integrator passes 61.5 or 2 codes and shifts the integrator by 42.5 codes,
without starting the lock detector or the gear again. The step count t travels with y in the hold
words, and the coarse lines take band - t plus t as the modulator's side read it, so the band
moves at the same ``dith_clk`` edge as the fine code's shift (:doc:`../ctrl`). The same make
drift then held all 108 cases, with 0 to 4 steps a case and a worst phase error of 227.9 ps
after lock, and the sign-off's 36 cases gave 0 losses and stops (commit c5b69d2). With every step
also lengthening a period by the band step bench's longest run at the corner (commit de737fe),
all 108 cases still hold, at a worst phase error of 295.2 ps (:doc:`../drift_bench`).

On the way, the shift was first acquisition's 43.5 codes. The start-up model then held every
sign-off case too, but the worst phase error after lock was 315.1 ps, since the corners' plants
step by 41.3 to 43.3 codes a band and the proportional path holds the rest of the frequency error
until the slow integral path (ki/kp of 0.008) clears it. A window of eight times ki for 32
to 128 samples after a step took it only to 275.3 ps; shifts of 42.0, 42.5 and 41.5 codes gave
260.2, 174.1 and 363.5 ps (hand runs of ``cauvet.drift_bench`` on work trees on top of commit
91fb7a7, start-up model). 42.5 codes was kept, and the ki window was not.

A band change with en high had been kept out of the design because the coarse lines are not
retimed to the ring (DR-42). On transistors (``make bench-band-step``, bare DCO, schematic) a step
of one band with en high at eight points of the ring's cycle loses or adds no edge at typ, slow
and fast; a step to a faster band about a quarter of a half period after a dco_out edge runs a
half period up to 205.0, 275.2 and 144.0 ps past the longer band's, and no step runs under the
shorter band's (:doc:`../drift_bench`).
