Drift bench
===========

Once locked, the loop must stay locked and the DCO must keep running while the die warms or
cools and the supply moves inside the specification's ranges (1.14 to 1.26 V, -40 to 125 C). The
drift bench (``cauvet.drift_bench``, bench ``drift`` and row ``drift_lock`` in
``signoff/cauvet.toml``) locks the start-up model (:doc:`model`, the logic's sequencer, filter,
modulator and lock detector sample for sample) from reset around each corner's recorded plant
(``tests/cases/plant_CORNER.json``, as the logic bench uses), and then moves the ring's period
linearly over 1 ms (100,000 reference cycles), holds it for 2,000 more cycles, and counts each
loss of lock (locked falling) and each stop of the DCO (en falling) after the first lock. A case
that never locks counts one. The row's limit is 0.

The period moves by what the DCO measures on transistors at the same band and code: at each
step the plant's period at the band and code in use is multiplied by 1 + s (r - 1), with s
running from 0 to 1 over the move and r the moved period over the corner's. r comes from the
bare DCO's periods at codes 0, 32 and 63 of each corner's lock bands (``make drift-points``,
``cauvet.drift_points``, written to ``tests/cases/drift_points.json`` with its run), between
the measured codes of a measured band, and as the ratio of the two straight lines through the
periods in any other band.

Each corner runs N = 4, 5 and 6, with the lock code where the plant puts it and, with the plant's
line moved, at the calibration window's ends (5.75 and 57.25 codes, half a code inside 5.25 to
57.75). The band search reaches such a lock code only at some start phases of the DCO's first
edge; the bench takes the first of 32 phases at which the loop locks in the placed band, and where
none does it moves the code inward by 2 codes at a time (at slow the low end is reached at 7.77,
11.75 and 15.74 codes for N = 4, 5 and 6, and at typ N = 6 at 9.77). The sign-off runs the two
moves of each corner that change the period most, temperature and supply together (typ to 125 C
and 1.14 V and to -40 C and 1.26 V, slow to -40 C and 1.26 V, fast to 125 C and 1.14 V), 36
cases in about 180 CPU s. ``make drift`` runs every condition of the points, 108 cases.

Moves of the ring
-----------------

``make drift-points`` on commit 5308fd3 (schematic, the bare DCO as the dco bench runs it, 6.5 ps
maximum step at every condition, 15 runs of 113 to 190 CPU s). The move is the range of the moved
period over the corner's, over the three lock bands and codes 0, 32 and 63.

========================= ======================= ===================
condition                 process, supply, temp   period moves by
========================= ======================= ===================
typ to -40 C              tt, 1.2 V, -40 C        -2.4 to -2.1 %
typ to 125 C              tt, 1.2 V, 125 C        +4.0 to +4.5 %
typ to 1.14 V             tt, 1.14 V, 25 C        +11.7 to +12.0 %
typ to 1.26 V             tt, 1.26 V, 25 C        -9.7 to -9.4 %
typ to 125 C and 1.14 V   tt, 1.14 V, 125 C       +14.6 to +15.0 %
typ to -40 C and 1.26 V   tt, 1.26 V, -40 C       -12.4 to -12.3 %
slow to -40 C             ss, 1.14 V, -40 C       -4.8 to -3.7 %
slow to 1.26 V            ss, 1.26 V, 125 C       -19.8 to -18.4 %
slow to -40 C and 1.26 V  ss, 1.26 V, -40 C       -27.1 to -26.4 %
fast to 125 C             ff, 1.26 V, 125 C       +9.5 to +9.9 %
fast to 1.14 V            ff, 1.14 V, -40 C       +22.6 to +23.2 %
fast to 125 C and 1.14 V  ff, 1.14 V, 125 C       +28.6 to +29.2 %
========================= ======================= ===================

A band moves the period by about 9.5 % and the fine code's 64 codes by about 14 %, so every move
but the cold ones from typ and slow spans more than a band.

Results
-------

``make drift`` by hand on commit 5308fd3 (start-up model, periods from the transistor runs above).
A case holds when it locks and has no loss of lock and no stop after it. The first loss is the
period's move, in % of the period, at which locked first fell.

========================= =============== ================= ===========================
condition                 cases held      losses, stops     first loss
========================= =============== ================= ===========================
typ to -40 C              6 of 9          3, 3              1.05 to 1.58 %
typ to 125 C              6 of 9          3, 3              1.06 to 2.85 %
typ to 1.14 V             2 of 9          8, 8              1.07 to 11.65 %
typ to 1.26 V             3 of 9          7, 7              1.06 to 8.96 %
typ to 125 C and 1.14 V   2 of 9          9, 9              1.07 to 11.71 %
typ to -40 C and 1.26 V   1 of 9          12, 12            1.06 to 11.62 %
slow to -40 C             6 of 9          3, 3              1.44 to 2.14 %
slow to 1.26 V            0 of 9          13, 13            1.47 to 15.41 %
slow to -40 C and 1.26 V  0 of 9          23, 23            1.48 to 15.26 %
fast to 125 C             2 of 9          9, 9              0.98 to 8.91 %
fast to 1.14 V            0 of 9          22, 23            0.99 to 12.95 %
fast to 125 C and 1.14 V  0 of 9          12, 27            1.00 to 13.01 %
========================= =============== ================= ===========================

In all, 28 of the 108 cases hold, with 264 losses of lock and stops. The sign-off's 36 cases
give ``drift.losses_and_stops`` = 127 (row ``drift_lock``, pending). After lock the loop follows
a drift only with its fine code inside the band it locked in: it holds a move of the period as
long as the lock code stays within 0 to 63, which is as little as 1.0 % of the period for a lock
code at the calibration window's ends and at most 14.8 % (typ, N = 6, lock code 57.24, to 125 C
and 1.14 V). Past a band's end the integrator sits at 0 or its top word for 16 samples, the
detector clears locked and sets lost, and acquisition moves the band with en low, which stops the
DCO for a reference cycle and runs the calibration again (:doc:`failures/drift-after-lock`).
