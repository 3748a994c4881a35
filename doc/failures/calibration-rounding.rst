Calibration error from the TDC's rounding, attempt 1
====================================================

The calibration reads g from eight pairs of TDC readings (:doc:`../ctrl`). DR-19 asks that it
lie within 5 % of the plant's g. In the start-up model (``cauvet.startup`` on the plants of
``tests/cases``, 8 DCO start phases and 2 dith_clk delays at each N, working tree on top of
commit deaf662) CALRES / 160 against N ΔT / τ read:

=================== ================= ================= ================
plant               N = 4             N = 5             N = 6
=================== ================= ================= ================
typ                 -4.4 to +3.3 %    -4.9 to +3.3 %    -2.3 to +2.1 %
slow                -3.4 to +2.7 %    -3.9 to +0.9 %    -1.6 to +1.5 %
fast                -2.7 to +13.1 %   +1.6 to +6.7 %    -1.0 to +2.0 %
typ, fine step 0.7  -4.0 to +1.5 %    -5.5 to +1.1 %    -2.2 to +1.5 %
typ, τ 1.4          -3.2 to +4.9 %    -4.5 to +0.6 %    -3.5 to +1.3 %
=================== ================= ================= ================

The logic bench's ``gain_fine_0p7`` case, on the RTL, read 6.2 % low (CALRES 127 against 135.5).

Each reading difference is about 10 g TDC steps, 8.5 steps at g = 0.85, and each reading is
rounded to a step. The released samples between pairs bring the phase back to the same point,
so the reading *before* falls at the same phase in every pair and its rounding adds the same
error eight times rather than averaging out. At the fast corner the TDC has no zero bin and
jumps from -1 to +1 at zero, where the loop locks, so every difference that crosses zero gains a
count, and g reads high.

Attempt 1 graded the held word's offset over the pairs, one to four eighths of a code and then a
quarter to a whole code with alternating sign, in place of the same quarter code in every pair,
so that the phase walks at a different rate in each pair. The errors over the same sweep were
-5.4 to +10.6 % and -5.5 to +11.9 %, no better, and the logic keeps the quarter code. The fast
corner's error belongs with the TDC's zero bin (``tdc-zero-bin`` in ``signoff/pending``).
