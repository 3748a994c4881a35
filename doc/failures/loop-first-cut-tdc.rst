The loop with the new filter still crawled through the first-cut TDC's one-count band
=====================================================================================

The typ transistor loop (schematic) was run with the logic of three hold words, the
fractional preset and the gear shift, but with the first-cut TDC and gains of kp = 58 and
ki = 40 (``build/runs`` of the loop bench at typ, 1,931 CPU seconds). Started 387 ps late,
it crossed zero in 12 cycles, undershot to -90 ps and then crept back at about 2 ps a
cycle, so it ended with a phase error of -66.7 ps, a worst cycle of 90 ps and a drift of
14.8 ps between the halves of its last 32 cycles, against 10 ps. It was not locked.

The model, run from the same first error, preset, gains and fine step, drew the same
curve within a few ps (the overlay plot of that run). Two causes add up. The first-cut
TDC reads one count from -70 to +60 ps, so the proportional path cannot tell a small
error from a large one inside that band, and the integrator winds in every cycle spent
there (see :doc:`model-first-cut-band`). The loop also settled at a mean code of 23.81
while the preset taken from the bare DCO was 23.45, a preset 0.33 code low, which the
integrator had to remove inside the lock window. The first sign-off run had shown the same
offset (code 24 with dips to 23 against a period midway between them).

The fix is the TDC with a zero bin one tau wide (DR-12) and gains whose integral share
keeps the tail out of the lock window. In the model that loop holds a preset error of
0.35 code as a static phase error of about 50 ps with a drift under 4 ps.

With the bench shortened to 46 cycles and the gains of ``cauvet.model.loop_defaults``
(kp = 61, ki = 8, gear 32), the typ loop (schematic, the loop bench in the sign-off run
of commit 8e2809d and ``make loop`` on commit f2af447, the same figures) started 387 ps
late, never slipped and stayed within +-100 ps, but drifted 10.5 ps between the halves of
its last 32 cycles and was not locked. The same run locked at slow (drift 1.1 ps). The
balanced TDC is still the fix; the gains were not retuned around the first-cut TDC's band.
