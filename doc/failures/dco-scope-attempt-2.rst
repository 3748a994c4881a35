The full-scope dco deck still runs over its CPU budget (attempt 2)
==================================================================

The second attempt at the full scope of the fine rows is the deck of ``cauvet/dco_scope.py``
(commit 2a1c890, schematic of 5ce09ab). It keeps attempt 1's method: codes 0 and 63 of
every band, all 64 codes of bands 0, 1 and 15 and of the 500 MHz lock band, each fine code
changed through a kit ``sg13g2_buf_2`` 160 ps after the buffered dith_clk rises, and one
period measured a code. The bands that are swept give their own codes 0 and 63, so the
run of band ends covers the other 12 or 13 bands only. One run without mismatch took the
following CPU time (``SIGNOFF_CORNER=C nice -n 5 build/venv/bin/python -m cauvet.dco_scope``,
10 ps maximum step, with a load of 8 to 9 on the 8 cores).

.. list-table::
   :header-rows: 1

   * - Run
     - typ (lock band 4)
     - slow (lock band 1)
   * - band ends
     - 251 s (208.7 ns, 13 bands)
     - 316 s (290.5 ns, 13 bands)
   * - band 0
     - 167 s (141.0 ns)
     - 218 s (199.3 ns)
   * - band 1
     - 210 s (167.6 ns)
     - 275 s (236.2 ns)
   * - band 15
     - 637 s (510.8 ns)
     - 810 s (714.0 ns)
   * - lock band
     - 329 s (241.3 ns)
     - swept as band 1
   * - whole run
     - 1,593 s (1,269 ns)
     - 1,619 s (1,440 ns)

With slow mismatch samples 1 and 2 (``signoff sim signoff/cauvet.toml dco --corner slow
--samples 2``, the configuration's dco command set to ``cauvet.dco_scope`` in the working
tree on commit cc08511, the same deck) a run took 1,706 and 1,725 CPU s, band 15 alone
871 and 893 s. ``signoff sim`` takes two samples or more, so sample 1 was not run alone.

Every band's first code is now held for 30 ns after the ring starts
(:doc:`dco-start-settling`, commit 7c41ce8), which the runs above did not do. With the
hold the deck took 2,178 CPU s at typ and 2,108 s at slow (band ends 737 and 752 s, band
0 195 and 236 s, band 1 232 and 281 s, band 15 680 and 839 s, band 4 334 s at typ).

The plan's budget is 16 CPU minutes (960 s) a run, so the deck without the hold must
become about 1.7 times cheaper, and with it about 2.2 times. The cost is
1.1 to 1.3 CPU s a simulated nanosecond, and the simulated time is set by the scope: every
code holds one dith_clk period, two DCO periods, and band 15 alone is half of it.

Candidates
----------

Each step was timed on 17 codes of band 15 at slow (codes 0 to 16, which hold the first
fine1 change at code 8) with ``SIGNOFF_CORNER=slow nice -n 5 build/venv/bin/python -m
cauvet.dco_scope --band 15 --codes 0-16 --step S`` on commit 2a1c890, and the steps are
compared with the deck's own run at 10 ps. The 1 kOhm sources were timed on the same codes
with the deck's fine-line drivers replaced in a copy outside the product. The solver
options were timed on a 60 ns deck outside the product with the codes held (band 15,
code 32, typ) and the same blocks and loads, at a 20 ps step.

.. list-table::
   :header-rows: 1

   * - Candidate
     - CPU time
     - Largest change of one fine step
     - Verdict
   * - the deck at 10 ps
     - 229.2 s
     -
     - reference
   * - 5 ps maximum step
     - 425.4 s (1.86)
     - 0.026 ps (code 7 to 8)
     - the 10 ps figures hold
   * - 20 ps maximum step
     - 142.5 s (0.62)
     - 1.19 ps (code 3 to 4), smallest step 2.43 to 1.67 ps
     - moves the steps by up to a quarter of the mean step
   * - 15 ps maximum step
     - 168.5 s (0.74)
     - 0.13 ps (code 11 to 12)
     - holds the steps, 0.74 is not enough
   * - fine lines from 1 kOhm sources, no kit buffers (24 buffers, 96 devices)
     - 191.8 s (0.84)
     - 0.67 ps (each fine1 change)
     - not the loop's drive, and at most 16 % saved
   * - ``reltol=3e-3``, codes held
     - 49.4 against 48.8 s at 20 ps
     - period noise 0.25 ps against 0.05 ps
     - no saving
   * - ``method=gear``, codes held
     - 51.4 against 48.8 s
     - period 1.5 % long
     - no saving

At 20 ps the ring's period beats with the step (the error repeats about every eight
periods at slow), and every code change resets the beat, so single fine steps move by up
to 1.2 ps where the 10 ps run is smooth. 15 ps keeps the steps and the run cheaper by a
quarter. The 24 kit buffers add 336 circuit equations to 2,418, and their drive is
part of what the deck measures: with 1 kOhm sources the period after each fine1
change moves by 0.66 ps. The transient spends nine tenths of its time loading the PSP
devices, at 3.7 Newton iterations a time point, and no tolerance or method option above
lowers that. Together, 15 ps and no kit buffers would give about 0.62 of the cost, about
980 s at typ and 1,000 s at slow, still over the budget and with a drive that is not the
loop's, and the hold adds about a third. The fast corner was not run, because its periods
are the shortest.

Fix
---

None is built. The sign-off's dco bench stays the one-band bench of
:doc:`../dco_bench`, and ``cauvet/dco_scope.py`` is in the product only as the deck of
``make dco-sweep``, outside CI, at 10 ps, with the 30 ns hold. No option of the deck
measured here gives the 0.45 to 0.6 of the cost that the budget needs at a step that
holds the figures.
