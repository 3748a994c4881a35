The full-scope dco deck still runs over its CPU budget (attempt 3)
==================================================================

The third attempt kept the scope and method of :doc:`dco-scope-attempt-2` (codes 0 and 63
of every band, all 64 codes of bands 0, 1 and 15 and of the 500 MHz lock band, each fine
code changed through a kit ``sg13g2_buf_2`` 160 ps after the buffered dith_clk rises, one
period measured a code) and looked for the cost in the deck itself. Since attempt 2 was
timed, the code retiming block (90 devices) has joined every dco deck, so the deck of
commit 65e4b4e costs more than the figures of that note.

Every run below is on the schematic without mismatch, niced, with the rest of the machine
at a load of 7 to 8 on the 8 cores. The fb and dith_clk loads were raised to 8 fF and 10 fF
in every deck timed here, as the macro loads them. The held-code deck below took 151 to
190 CPU s in five runs whose Newton iterations differ by less than 0.2 %, so a CPU time of
one run is good to about a tenth, and the iteration counts, which repeat exactly, are given
beside it.

Where the time goes
-------------------

The deck holds 826 PSP devices and 3,493 circuit equations.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
   * - dco (coarse 237, fine1 186, fine2 118)
     - 541
   * - code retiming
     - 90
   * - divider
     - 74
   * - bias and outbuf
     - 17
   * - kit buffers on the fine lines, bias_en and dith_clk
     - 104

Of the 24 fine-line buffers, the ten on f1a_7, f2_7 and f1b_0 to f1b_7 drive nothing,
because only the fourteen retimed lines reach the dco. The kit buffers are the bench's,
and every other device is part of the macro. At a 10 ps maximum step every time point lies on the maximum step (6,017 points in
60 ns, none rejected), each takes 3.3 to 3.7 Newton iterations, and nine tenths of the time
goes to loading the devices. The PSP devices are OSDI models, whose load in ngspice has no
bypass, so every device is evaluated at every iteration whether it switches or not.

The held-code deck is band 15 at code 32 for 60 ns with the ring started at 0.2 ns, at typ
and a 10 ps step, built by ``cauvet.dco_scope.deck`` on commit 65e4b4e and edited in a
copy outside the product. The operating point was timed alone on the same deck.

.. list-table::
   :header-rows: 1

   * - Candidate
     - CPU time
     - Newton iterations
     - Period of the held code
     - Verdict
   * - held-code deck
     - 166.6 s
     - 22,085 (3.67 a point)
     - 3,943.518 ps
     - reference
   * - no buffers on the ten lines that do not reach the dco (40 devices, 170 equations)
     - 173.3 s
     - 22,085
     - 3,943.518 ps
     - same answer, 5 % fewer devices
   * - no 200 fF clock root
     - 151.1 s
     - 22,120
     - 3,943.518 ps
     - no saving, and the root sets outbuf's duty
   * - ``option bypass=1``
     - 161.0 s
     - 22,085
     - 3,943.518 ps
     - not honoured by the OSDI devices
   * - ``option trtol=14 chgtol=1e-13``
     - 189.9 s
     - 22,085
     - 3,943.518 ps
     - no effect, the step limits every point
   * - ``option vntol=1e-5``
     - 175.0 s
     - 21,517 (3.58)
     - 3,943.504 ps, spread 0.052 against 0.036 ps
     - 2.6 % fewer iterations
   * - ``option abstol=1e-10``
     - 172.1 s
     - 21,882 (3.64)
     - 3,943.511 ps
     - 0.9 % fewer iterations
   * - operating point, default (band 15, code 0)
     - 24.7 s
     - 2,996
     -
     - gmin stepping fails twice, source stepping finds it
   * - operating point, ``option gminsteps=0``
     - 5.1 s
     - 440
     - same node voltages
     - saves about 20 s a deck
   * - operating point, ``option noopiter``
     - 21.9 s
     - 2,895
     -
     - no saving

At slow the operating point of band 0 took 2,977 iterations by default and 193 with
``gminsteps=0``, with the same node voltages. The divider's unused output fb and the
dith_clk input carry only capacitors and a kit buffer, and the deck holds no PFD, so no
other bench-side part is left to remove.

Step
----

The step was checked as attempt 2 did, on 17 codes of band 15 at slow (codes 0 to 16,
which hold the first fine1 change at code 8), ``SIGNOFF_CORNER=slow nice -n 5
build/venv/bin/python -m cauvet.dco_scope --band 15 --codes 0-16`` with the loads above in
a copy outside the product.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
     - Newton iterations
     - Smallest step
     - Largest step over mean
     - Largest change of one step
   * - 10 ps
     - 560.0 s
     - 75,960 (3.31 a point)
     - 2.041 ps (code 7 to 8)
     - 1.450
     -
   * - 15 ps, ten unused buffers removed
     - 402.9 s (0.72)
     - 57,326 (3.74 a point)
     - 1.986 ps (code 7 to 8)
     - 1.425
     - 0.127 ps (code 9 to 10)

The periods are 8 ps longer at 15 ps, in every code alike. The smallest step moves by
0.055 ps against a tenth of its margin of 0.20 ps, and the ratio by 0.025 against 0.055,
so 15 ps holds the figures, as attempt 2 found before the retiming. The 10 ps run took
2.4 times the 229.2 CPU s of the same codes in attempt 2, with the retiming now in the
deck and at the present load.

Start hold
----------

The hold was measured on one deck a corner with no hold at all and every band's first
code repeated: band 0 from rest, then bands 1, 2, 14 and 15 in turn and, at typ, band 4
after band 15 (``cauvet.dco_scope.run_segments`` in a copy outside the product, 10 ps,
commit 65e4b4e). The table gives the first code's period below the settled one, and the
error that this carries into the step from code 0 to code 1.

.. list-table::
   :header-rows: 1

   * - Start
     - typ
     - slow
   * - band 0 from rest
     - 3.73 ps, step 1.46 ps, time constant 4.0 ns
     - 5.54 ps, step 1.96 ps, time constant 6.1 ns
   * - band 1 after band 0
     - 0.53 ps, step 0.24 ps
     - 0.35 ps, step 0.15 ps
   * - band 2 after band 1
     - 0.42 ps, step 0.21 ps
     - 0.47 ps, step 0.19 ps
   * - band 15 after band 14
     - 0.02 ps
     - 0.04 ps
   * - band 4 after band 15
     - 0.85 ps, step 0.47 ps, time constant 4.5 ns
     -

A restart after another band begins four to sixteen times closer to the settled period
than a start from rest, so only the first band of a deck needs a full hold. The combined
deck below holds the first band five time constants (20 ns at typ, 30 ns at slow), which
leaves under 0.04 ps, and every later band two time constants (8 and 12 ns). One time
constant would leave under 0.12 ps on the first code and 0.07 ps on its step there, and
the check further below found 0.23 and 0.12 ps on band 1 at typ, against a tenth of the
smallest step's margin of about 0.2 ps.

The best combination
--------------------

One deck runs every band in ascending order from band 0 at code 0, so it finds one
operating point: bands 0, 1 and 15 and the lock band that the loop's preset would guess
first (band 4 at typ, band 1 at slow) are swept in place, and every other band gives codes
0 and 63. A second deck sweeps the lock band only if the measured band table brackets the
500 MHz period in another band. The deck runs at 15 ps, without the ten unused buffers,
with ``gminsteps=0``, the holds above and the macro's fb and dith_clk loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
   * - CPU time
     - 2,309 s
     - 2,510 s
   * - simulated time
     - 1,438 ns
     - 1,716 ns
   * - time points and Newton iterations
     - 96,452 and 378,898
     - 114,594 and 421,850
   * - lock band (first guess)
     - 4 (4)
     - 1 (1)
   * - smallest fine step
     - 1.70 ps (band 4, code 7 to 8)
     - 1.97 ps (band 15, code 7 to 8)
   * - fine_step_ratio_max
     - 1.590 (band 4, code 48)
     - 1.548 (band 15, code 56)
   * - fine_step_mean_max_ps
     - 4.62
     - 6.50
   * - fine_span_min_steps
     - 1.384
     - 1.407
   * - band_overlap_min_codes
     - 17
     - 18
   * - f_min_mhz and f_max_mhz
     - 243.7 and 1,043.5
     - 174.4 and 734.5
   * - duty_min_pct and duty_max_pct
     - 48.63 and 49.44
     - 47.39 and 48.79
   * - fine_reversals
     - 0
     - 0

Both runs used the first guess of the lock band, so neither needed a second deck. They
were made with ``run_segments`` of ``cauvet/dco_scope.py``, called from a script outside
the product with the plan, holds and options above, both at once. The typ run used commit
65e4b4e with the ten buffers removed by the script, and the slow run commit 4570b21, which
removes them in the product, so the two decks differ only in the corner and the lock band.
The fast corner was not run, because typ and slow already miss the budget.

The holds and the step were checked together on bands 0 and 1 at typ (band 0 at codes 0
and 63 after 20 ns, then band 1 at codes 0 to 16 after 8 ns) against the product's deck
(band 1 from rest, 30 ns, 10 ps).

.. list-table::
   :header-rows: 1

   * - Band 1 at typ, codes 0 to 16
     - Newton iterations
     - Smallest step
     - Largest step over mean
     - Largest change of one step against 7.5 ps
   * - product deck, from rest after 30 ns, 10 ps
     - 26,640
     - 2.170 ps
     - 1.397
     -
   * - after band 0 and 8 ns, 7.5 ps
     - 33,617
     - 2.066 ps
     - 1.375
     -
   * - after band 0 and 8 ns, 10 ps
     - 27,861
     - 2.120 ps
     - 1.388
     - 0.096 ps
   * - after band 0 and 8 ns, 12.5 ps
     - 23,751
     - 2.210 ps
     - 1.360
     - 0.158 ps
   * - after band 0 and 8 ns, 15 ps
     - 20,612
     - 1.931 ps
     - 1.349
     - 0.351 ps

At the same step the short hold read code 0 of band 1 0.23 ps short and its first step
0.12 ps long, more than one time constant of 4 ns predicts, so a restart settles more
slowly than its first periods suggest. The smallest step moved by 0.05 ps. Against the
halved step, 15 ps moved the smallest step by 0.135 ps against a tenth of its margin of
0.21 ps and the ratio by 0.026 against 0.063, so it holds both figures here too. It moves
single steps by up to 0.35 ps, three times as much as on band 15 at slow, because a period
of band 1 spans only 77 time points. Band 0 at fast, with about 52 points a period, was not
checked.

Verdict
-------

The best combination took 2,309 CPU s at typ and 2,510 s at slow, 2.4 and 2.6 times the
plan's 960 s a run. At 15 ps the deck costs 1.5 to 1.6 CPU s a simulated nanosecond at
this load, and the scope itself, without any hold, is about 1,300 ns at typ and 1,500 ns
at slow, so no hold, step or option measured here brings a run below about 2,100 CPU s.
What is left is the scope and the budget, which the plan sets, and neither is changed
here.

Fix
---

None fits. The sign-off keeps the one-band bench of :doc:`../dco_bench`, and
``cauvet/dco_scope.py`` stays the deck of ``make dco-sweep`` outside CI, at 10 ps with the
30 ns hold. Its one change from this attempt is that it drives only the fourteen retimed
lines (commit 4570b21), which gives the same periods with 40 devices fewer. The single
deck, the short holds, 15 ps and ``gminsteps=0`` are not built in, because together they
still miss the budget, and the short hold with 15 ps moves single fine steps of band 1 at
typ by up to 0.38 ps against the product's deck.

Earlier figures
---------------

In the sign-off run of ea6f262 (schematic) the one-band bench swept its 64 codes through the
code retiming, one period a code, in 498 to 577 CPU s a run.

Attempt 1 (commit ab00d3e, :doc:`dco-scope-cpu-time`) took 2,207 CPU s at typ and 2,263 s at
slow. Attempt 2 (:doc:`dco-scope-attempt-2`) took 1,593 s at typ and 1,619 s at slow without
mismatch (commit 2a1c890) and 1,706 and 1,725 s with slow mismatch samples 1 and 2 (commit
cc08511), at the 10 ps step and about 1.2 CPU s a simulated ns, and 2,178 and 2,108 s at typ
and slow once each band's first code was held 30 ns after the start (commit 7c41ce8,
:doc:`dco-start-settling`). A 20 ps step took 0.62 of the CPU but moved single fine steps by
up to 1.19 ps at slow, and 15 ps took 0.74 and held them within 0.13 ps. 1 kOhm sources in
place of the kit buffers took 0.84 and moved the period after each fine1 change by 0.66 ps,
and reltol 3e-3 or gear saved nothing. ``make dco-sweep`` was run on band 0 at typ with
sample 1 only, and the fast corner was not run.
