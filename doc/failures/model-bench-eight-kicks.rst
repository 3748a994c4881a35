Model bench: eight kicks a node and eight noise phases
======================================================

To save about a fifth of the kick run and of the ``.noise`` run, the model bench was run with
8 kicks a node and 8 phases of the cycle, the fewest that ``ring_noise`` takes, in place of 10
and 10 (model bench at typ, schematic blocks, working tree on top of commit 116bf23, which
still had the shorter TDC walk of :doc:`model-blocks-short-walk`). The kick
run shrank from 203 to 175 ns and the ``.noise`` run from 70 to 56 analyses, and the bench took
1,141 CPU s against 1,334 s on 116bf23. The ring's white period jitter fell from 364.5 to
269.6 fs (-26 %) and its flicker coefficient from 1.288e7 to 7.82e6 Hz^2 (-2.2 dB), and
jitter_rms_ps from 6.214 to 5.855 ps, with N = 4 now the worst ratio.

The cause is the sampling of gamma, not the reading. Going from 20 kicks and phases to 10 had
moved the white jitter by +16 % (:doc:`../ring_noise`), and going on to 8 moved it by -26 %, so
at this resolution the estimate still swings with the phases at which gamma and the noise are
sampled, and here it swung low, where the estimate is no longer a bound. The bench keeps 10 kicks
and 10 phases.
