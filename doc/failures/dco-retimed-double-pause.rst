Two code changes landed in one period of the retimed sweep
==========================================================

The dco bench's sweep through the retiming (``retimed_run`` in ``cauvet/dco_bench.py``)
changes the logic's word at each fall of dco_out that follows a rise, one code a period.
Its first form paused for a fall before every change. The pause is ngspice's
``stop when v(dco_out) < half``, and right after the pause of the previous change
dco_out still lies below half, so the condition held at once and the next change was
made in the same low phase. Two words then reached the retiming's input latch before one
capture, so the first was never released, and the marks of the two changes had no fall of
dco_out between them, on which ``retimed_cycles`` stopped the bench.

Fix: a change that follows a fall waits for a rise and then a fall, so each pause starts
on the other side of half; only the first change, after the start's last rise, waits for
a fall alone. The pytest cases of ``retimed_cycles`` include a record in which a change
is missing its fall, which must fail.
