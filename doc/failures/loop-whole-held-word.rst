The whole transistor loop holds a word of +1 at slow and fast
=============================================================

``make loop-whole`` on commit 65e4b4e (schematic, with the code retiming and the 0.2 fF/um
loads on the PFD, the divider and their nets) locks at typ and misses the lock definition
at slow and fast (:doc:`../loop_bench`). At fast the phase settles within -8 and +2 ps
with a drift of 0.42 ps, but the TDC reads +1 and +2 and never a negative word, a mean
word of 1.156 against the limit of one step. At slow the TDC reads +2 until cycle 24 and
then +1 and 0, a mean word of 1.219, and the slow pull-in puts 14.29 ps of drift into the
judged cycles.

The cause is the preset's error held by kp. The preset comes from the quiet runs and was
0.11 to 0.16 code off the closed ring's lock code in the sign-off run of ec2eb71, while kp
gives about 0.13 code for one TDC step. With ki/kp at 0.008 the integral removes such an
offset only over some hundred cycles, so within 46 cycles the loop holds it with a word of
about one step. At fast the TDC's balance point also moves: the settling run, whose fb
comes from a behavioural divider, reads +1 and -1 at the same phase (mean -0.125). The likely cause is
fb's edge from the transistor divider, which moves the point at which the sign turns, but
the TDC's transfer with that edge was not measured.

The sign-off's lock rows stand on the settling run and the ten-cycle run, which lock at
every corner. The whole run is outside CI. The fix is not built. Candidates are a preset
taken from the closed loop's mean code rather than the quiet runs, a TDC whose zero bin
tracks (``tdc-zero-bin``), and an integral gain that the slow corner's zero bin allows,
each to be shown by ``make loop-whole`` at every corner. Until then the case stands in the
pending list as ``whole-run-corners``.

Earlier figures
---------------

On commit 65e4b4e the typ run drifted 2.34 ps with a mean word of -0.438 and a phase error
of -32.1 ps. The phase error was +1.7 ps at slow and -2.6 ps at fast. On commit 5ce09ab,
before the code retiming and the loads, typ and fast locked and slow drifted 13.87 ps
inside its 50 ps zero bin (:doc:`loop-whole-slow-drift`).
