Model agreement at slow, attempt 1
==================================

The first loop bench runs with ``loop.model_error_pct`` (working tree on top of commit
5d70e9e, schematic, ``SIGNOFF_CORNER=<corner> python -m cauvet.loop_bench``) gave 16.54 % at
typ, 24.22 % at slow and 13.67 % at fast, against the specification's 20 %.

At slow the ten-cycle run fell from 223.5 to 53.8 ps over its ten comparisons, and the model
from the same first error, preset (18.1256) and dith_clk phase fell to -0.3 ps. The largest
gap, 52 ps at the eighth comparison, is the drift that the run's own preset error gives:
``transistor_preset_error_codes`` was +0.321 code, 10.7 ps a reference cycle at a fine step of
6.649 ps and N = 5. The model takes the DCO to lock at the preset, the code at which the two
quiet runs put the loop deck's period on target. With the lock code that the ten-cycle run
itself shows (17.8046), the same model gives 5.0 %, so the loop's dynamics agree and the gap
is the static lock code.

The quiet runs and the ten-cycle run share the deck, its step and the band. The second quiet
run read a drift of 3.7 ps a cycle at the first preset, which moved the preset by 0.075 code,
while the ten-cycle run's preset error is four times that. No fine1 line changes in either
run, so the period transient after a fine1 change (:doc:`fine-change-transient`) is not the
cause. The cause has not been found. The bench keeps the preset as the model's lock code,
because a lock code taken from the run under comparison would fit the model to it, and
``model_agreement`` stays in ``signoff/pending`` with this attempt.

Earlier figures
---------------

``loop.model_error_pct`` compares the ten-cycle run's edge errors with the model's from the
same first error, preset and dith_clk phase, with the bench's own fine step and PFD and TDC
transfer (DR-37). In the sign-off run of 3be6583 (schematic) it was 14.65, 24.22 and
13.67 % at typ, slow and fast. A DCO gain or tau twice or half the measured ones gives 41 to
60 % against the recorded typ run (``tests/cases/loop_step_typ.txt``).
