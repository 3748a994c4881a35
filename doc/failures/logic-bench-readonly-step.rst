Plant write in a read-only step of the logic bench
==================================================

The logic bench's plant waits for cocotb's ReadOnly phase after each rising ``dith_clk`` edge
that it makes on a DCO edge, so that it reads the code lines that edge set. The first full run
stopped ``held_offset`` with "Attempting settings a value during the ReadOnly phase": a
reference edge fell within half a femtosecond of that DCO edge, both rounded to the same step,
and the plant tried to drive ``q`` and ``sign`` for the reference edge in the step it had just
read. At a preset exactly on the lock code the two edges keep their distance, so such a
coincidence can last.

An event that falls in the step of a ReadOnly is now moved to the next step, 1 fs later. No case
has met the error since.
