Open-loop code schedule drifted out of its cycle
================================================

The first 64-code sweep placed every code change in a PWL source, from a straight line between run (a)'s
periods at codes 0 and 63. The curve of band 0 bows well above that line in the first group of eight
codes (steps of 6.4 ps rising to 14.1 ps against a mean of 4.8 ps), so the changes drifted by half a
period within twelve codes and the measurement of code 12 found a single rising edge in its window.
Restarting the ring at every group of eight codes did not help, because a group can start 40 ps away from
the line and the error then builds up over its sixteen periods.

The sweep now paces itself on the oscillator. Its control block pauses the transient on the edges of
dco_out (``stop when``), changes the code sources with ``alter`` just after a falling edge and resumes,
so every code holds exactly two periods whatever the curve. ngspice reports each pause as an interrupted
simulation, so the bench runs this deck through its own call, which counts the pauses instead of
treating them as errors.
