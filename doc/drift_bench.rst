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
cases in about 200 CPU s. ``make drift`` runs every condition of the points, 108 cases.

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

``make drift`` by hand on commit de737fe (start-up model of the logic with track band steps,
periods from the transistor runs above, every step lengthening a period by the band step bench's
longest run at the corner, below). A case holds when it locks and has no loss of lock and
no stop after it. The band steps are the bands visited after lock less one, and the phase error
is the largest over every reference cycle from the one after locked rose to the end.

========================= =============== ============ ==================
condition                 cases held      band steps   worst phase error
========================= =============== ============ ==================
typ to -40 C              9 of 9          0 to 1       175.2 ps
typ to 125 C              9 of 9          0 to 1       236.9 ps
typ to 1.14 V             9 of 9          0 to 2       220.6 ps
typ to 1.26 V             9 of 9          0 to 2       167.9 ps
typ to 125 C and 1.14 V   9 of 9          0 to 2       251.6 ps
typ to -40 C and 1.26 V   9 of 9          0 to 2       169.2 ps
slow to -40 C             9 of 9          0 to 1       267.2 ps
slow to 1.26 V            9 of 9          1 to 2       295.2 ps
slow to -40 C and 1.26 V  9 of 9          2 to 4       266.0 ps
fast to 125 C             9 of 9          0 to 2       213.7 ps
fast to 1.14 V            9 of 9          1 to 4       211.4 ps
fast to 125 C and 1.14 V  9 of 9          2 to 4       221.5 ps
========================= =============== ============ ==================

All 108 cases hold, with no loss of lock and no stop of the DCO (486.8 CPU s). The sign-off's 36
cases give ``drift.losses_and_stops`` = 0 (row ``drift_lock``) and a worst phase error of
266.0 ps (``signoff sim signoff/cauvet.toml drift`` on commit de737fe, 196.2 CPU s).

The drift that the loop holds after lock is therefore the whole move of the specification's
ranges from each corner: from -27.1 % (slow to -40 C and 1.26 V) to +29.2 % (fast to 125 C and
1.14 V) of the period over 1 ms, at N = 4, 5 and 6 and lock codes from the calibration window's
ends to its middle, within the bands 0 to 15 (start-up model of the logic, DCO periods from the
schematic). In track the sequencer follows the drift past a band's end with a band step with en
high (:doc:`ctrl`). The phase error after lock reaches 295.2 ps at slow in the start-up model,
whose plant is straight between codes 0, 32 and 63 of a band. Where the fine steps vary along the
span, the 42.5-code shift misses the band step by more, and the error after a step is larger.
At slow the TDC's range is 31 steps of 27 ps (the recorded plant's, from the model bench's TDC
transfer on the schematic); at fast the model's error reaches 221.5 ps against 31 steps of 13.5 ps,
and in the model the loop removes it without saturating the TDC. A move past band 0 or band 15 still
ends lock. A much faster move is not held: in a hand run of the start-up model on commit c5b69d2
(typ plant, N = 5) a 12 % move over 30 us saturated the TDC for 4 samples with the integrator at
60.9 codes, short of the step at 61.5, and lock was lost.

Band steps on transistors
-------------------------

``make bench-band-step CORNER=...`` (``cauvet.band_step_bench``) runs the bare DCO as the dco
bench does (schematic), starts band 6 at code 32 and steps the band up and down by one between
bands 5 and 7 with en high, 32 steps, each at one of 0, 0.25, 0.5 and 0.75 of a half period after
a rise or a fall of dco_out. It reads whether dco_out's edges still alternate and how far the
half periods that carry the step run past the longer band's half period (or under the shorter
band's).

``make bench-band-step`` at typ, slow and fast on commit c5b69d2 (schematic), the waves read again
with ``--measure-only`` by the reader of commit de737fe:

======== ====== ============ =============================== =====================================
corner   steps  edges lost   longest run past the longer     the step that ran longest
                or added     band (shortest under the
                             shorter)
======== ====== ============ =============================== =====================================
typ      32     0            205.0 ps (-0.4 ps)              7 to 6, 0.25 of a half after a fall
slow     32     0            275.2 ps (-1.0 ps)              7 to 6, 0.25 of a half after a fall
fast     32     0            144.0 ps (-1.3 ps)              6 to 5, 0.25 of a half after a rise
======== ====== ============ =============================== =====================================

Steps to a faster band, which take a cell out of the ladder while the edge runs through it, carry
the long half periods; steps to a slower band stay within 2 ps of the two bands' half periods.
In the loop the fine code's shift reaches the ring a period after the coarse lines, so a step to
a faster band shortens the one or two clock periods in between, and a step to a slower band
lengthens them. The start-up model lengthens the period that starts with a new band,
with en high, by the corner's longest run here, and the results above include it.

Before the mend
---------------

Before track band steps (``make drift`` on commit 5308fd3, the same periods), the loop followed a
drift only with its fine code inside the band it locked in: 28 of the 108 cases held, with 264
losses of lock and stops of the DCO, and the sign-off's 36 cases gave 127. The smallest move that
lost lock was 0.98 % of the period, at a lock code at the calibration window's end
(:doc:`failures/drift-after-lock`).
