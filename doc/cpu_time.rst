CPU time of the long benches
============================

Each bench runs its ngspice processes one at a time on one thread. The figures are user
CPU time on this machine, from the runs named in each row, against the plan's budget.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - What is simulated
     - CPU time
     - Plan
   * - dco
     - ``SIGNOFF_CORNER=typ nice -n 5 build/venv/bin/python -m cauvet.dco_bench`` at commit
       951ddd2, no mismatch
     - 16 bands at codes 0 and 63, the 64 codes of band 5 and the margins deck, the first
       code of each deck held 20 ns from rest, with the retiming
     - 716 s (11.9 min) with two other dco runs sharing the machine
     - 8 min
   * - loop
     - ``make loop`` at typ on the two-half TDC, by the specification's two runs
     - the preset search on the DCO, 62 ns of the transistor loop with the reference held
       low, 46 reference cycles of the settling run on a behavioural DCO, and ten
       reference cycles of the transistor loop; about 2,200 transistors in the transistor deck
     - 1,823 s (30.4 min) alone
     - 27 min

The loop bench at typ takes 30.4 minutes, over the plan's 27 minutes a corner. In the
``.ci/run`` of commit 8632a01 it took 1,903 CPU s at typ and 2,188 s at fast (quiet run
372 s, settling run 848 s, transistor run 844 s), and the fast bench ended 56 minutes
after the run began, with the dco bench's fifteen runs and a ``make loop-whole`` sharing
the eight cores for its first part. That ``.ci/run`` took 55.9 minutes of wall time, near
the 60-minute limit; the loop bench is the critical path. With one run a core, the
sign-off started the dco bench's fifteen runs and the loop at typ first, so the loop's
slow and fast corners began some 20 minutes late. The sign-off now starts all eighteen
runs at once (``-j`` of 2.5 a core in the Makefile) with the dco bench niced, so that
each loop corner keeps a core from the start. Listing the loop bench before the dco
bench in ``signoff/cauvet.toml`` was tried first and made it worse: the first eight runs
were all dco runs. The
whole first-cut transistor loop took 1,391 s in the sign-off run of commit 8e2809d and
1,471 s alone (see :doc:`failures/loop-cpu-time`). The dco bench meets its budget only
because it sweeps the fine codes in one band (see :doc:`failures/dco-cpu-time`).

The two-half TDC of commit d4dde31 (1,186 devices against 556) took the whole
transistor loop at typ (``python -m cauvet.loop_bench``, schematic, with other runs
sharing the machine) to 2,610 CPU s, and 2,509 s with its stop inverter at 1.3 um, about
1.7 times the first cut. A 40 ns slice of the closed-loop deck (schematic) took 215 s
against 131 s. That is over the 30 minutes a corner above which the specification puts
two runs in the place of the whole transistor loop (see :doc:`failures/tdc-two-half`),
and the loop bench now makes those two runs (:doc:`loop_bench`). ``make loop`` at typ on
the product with the two-half TDC (schematic, alone on the machine apart from short
runs) took 1,823 CPU s in all, split by the ngspice logs as follows.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU time
   * - transistor loop, reference held low
     - 62 ns, every block on transistors
     - 245 s
   * - behavioural loop, reference held low
     - 36 ns, behavioural DCO and dividers, transistor PFD and TDC
     - 31 s
   * - settling run
     - 46 reference cycles on the behavioural deck, 100 ps maximum step
     - 863 s (982 s with a 20 ps step and the code lines' kit buffers)
   * - transistor run
     - ten reference cycles from 33 ns, every block on transistors
     - 635 s
   * - DCO preset runs and the reference path
     - the bare DCO at two bands' ends and seven codes
     - the rest, about 55 s

The whole ``.ci/run`` of commit 8e2809d took 34.9 minutes of wall time on 8 cores
(152 CPU minutes).

The ``.ci/run`` of commit d01d5a6, with all runs at once and the dco bench niced, took
about 46 minutes of wall time on 8 cores; its loop bench took 1,934 CPU s at typ, 1,694 s
at slow and 2,595 s at fast.

The loop bench with the review's repairs (commit f227ab7, not in
the product, see :doc:`failures/loop-fast-held-offset`) took 1,395 CPU s at typ
(``make loop``), 1,262 s at slow and 1,826 s at fast (``signoff sim signoff/cauvet.toml loop
--corner slow`` and ``--corner fast``), the three run at once with other benches on the
machine. Its quiet run on KLU, with the reference running and the q lines saved, took
244, 225 and 374 s of elapsed time at typ, slow and fast, and the typ quiet deck took
277 s on the sparse solver.

The block benches outside the sign-off run took the following CPU time at typ on the
schematic, one ngspice process at a time, with other runs sharing the machine:
``make bench-coarse`` 108 s, ``make bench-fine`` 69 s, ``make bench-fine-codes`` 193 s,
``make bench-bias`` 13 s and ``make bench-outbuf`` 2.4 s. ``make bench-divider`` took
870 s at typ, 449 s at slow and 303 s at fast on commit b873645 (its search stops sooner
at slow, where the divider now counts to 1700 MHz), and ``make bench-band-change`` 1,273 s
at typ and 1,220 s at slow on commit 8e14f91, with the code retiming, where the DCO before
it took about 19 minutes and 827 s (:doc:`blocks_corners`).

The ``.ci/run`` of commit 0615cb1 in a clean clone with an empty HOME took 2,262 s
(37.7 minutes) of wall time on 8 cores, with two niced runs of ``make loop-whole`` sharing
the machine. Its loop bench took 1,624 CPU s at typ, 1,690 s at slow and 2,031 s at fast,
and its dco runs 452 to 503 CPU s each (typ 473 to 475 s, slow 500 to 503 s, fast 452 to
457 s).

The ``.ci/run`` of commit 5b3b57d in a clean clone with an empty HOME ended SIGNOFF OPEN
in 2,285 s (38.1 minutes) of wall time on 8 cores, alone on the machine after its first
ten minutes.

The step study at typ (:doc:`step_study`, commit c0c41f3 on the schematic of 0dfff40) ran
two benches at a time with a load of 9 to 12 on the 8 cores, so its CPU times are high.
The loop bench took 2,873 CPU s at its own steps and 3,409 s with both steps halved
(elapsed time in the ngspice logs: quiet run 449 and 590 s, settling run 1,311 s at
100 ps and 1,420 s at 50 ps, ten-cycle run 1,086 and 1,414 s). The dco bench took 781 s
at 10 ps and 1,322 s at 5 ps. The tdc bench's sweep from -300 to +300 ps in 10 ps delay
steps took 1,519 s at 10 ps and 2,493 s at 5 ps, and its sweep from -80 to +80 ps in
5 ps delay steps at 5 ps took 1,317 s.

The ``.ci/run`` of commit 0163237, whose circuits and decks are those of 5b3b57d, ended
SIGNOFF FAIL in 3,383 s (56.4 minutes) of wall time and 15,763 s of user time on this
machine. Its runs took about twice the CPU time of the run of 5b3b57d on the same decks:
the loop bench at typ 3,200 CPU s against 1,624 s, with the same settling-run phase error
(-25.16 ps, schematic), and its settling deck alone about 20 CPU minutes against 14. The dco runs at
typ passed their 40-minute time-out and the loop bench at slow its 55-minute time-out,
so every dco row and the slow and fast loop rows gave no value. No cause was found
inside the project, and the time-outs were left as they are.

The loop bench now runs its settling chain (the behavioural quiet run and the settling
run) and its ten-cycle transistor run at once, one ngspice process each, and the
behavioural decks and the dco bench use KLU (commit ad44777, schematic). Run by hand with
``SIGNOFF_CORNER=C python -m cauvet.loop_bench`` at the three corners at once, with up to
seven other ngspice runs sharing the machine, the bench gave the sign-off run's figures of
5b3b57d (settling phase error -25.16, +24.87 and -0.29 ps) and took the following times.

.. list-table::
   :header-rows: 1

   * - Corner
     - Quiet run
     - Settling run (KLU)
     - Ten-cycle run
     - Bench CPU time
     - Bench wall time
   * - typ
     - 267 s
     - 678 s
     - 671 s
     - 1,624 s
     - 1,011 s
   * - slow
     - 366 s
     - 605 s
     - 747 s
     - 1,725 s
     - 1,150 s
   * - fast
     - 408 s
     - 669 s
     - 946 s
     - 2,053 s
     - 1,412 s

The run times are ngspice's elapsed times from the logs. KLU took the settling run at typ
from 863 s to 678 s. The bench's wall time is about two thirds of its CPU time, and the
ten-cycle run at fast is now the longest chain. The dco bench on KLU gave every figure of
the Sparse run at typ to the printed digits in 401 CPU s against 463 s (both without
mismatch, one run with two others sharing the machine), and ran at slow and fast in 425
and 385 CPU s.

The loop bench with the review's loop repairs (commit 9e4b6d6, schematic) runs two quiet
transistor runs where the earlier bench ran one, and cuts its serial chain in three ways.
The quiet runs are judged from 20 ns, since ``bias_en`` is high from the start, the
transistor decks run on KLU, and the settling chain runs beside the second quiet run and
the ten-cycle run. It was run by hand
(``SIGNOFF_CORNER=C nice -n 5 build/venv/bin/python -m cauvet.loop_bench``), slow and fast
at the same time and typ beside the end of fast, with a load of 3 to 5 on the 8 cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU time
     - Wall time
     - First quiet run
     - Settling chain
     - Second quiet run and ten-cycle run
   * - typ
     - 1,548 s
     - 15.6 min
     - 192 s
     - 616 s
     - 214 s and 496 s
   * - slow
     - 1,391 s
     - 14.1 min
     - 176 s
     - 552 s
     - 177 s and 455 s
   * - fast
     - 1,895 s
     - 21.0 min
     - 243 s
     - 640 s
     - 256 s and 708 s

The run times are the elapsed times in the ngspice logs. The wall time is the preset
search (under a minute), the first quiet run and the longer of the two chains, which is
the transistor chain at every corner. Against the sign-off run of commit 0615cb1 (1,624,
1,690 and 2,031 CPU s), the CPU time is lower at every corner. An earlier typ run, whose
second quiet run ended 1.9 ns sooner, took 1,760 CPU s and 17.9 minutes with the slow
bench beside it, and gave the same figures.

The ``.ci/run`` of commit 5496d0c in a clean clone with an empty HOME, with the loop
repairs and the DCO of :doc:`failures/dco-t0-attempt-3`, took 28.8 minutes of wall time
and 220 minutes of user time on 8 cores. Its loop bench took 1,974 CPU s at typ, 1,555 s
at slow and 2,347 s at fast, and the slow corner ended 22 minutes after the run began. Its
dco runs took 456 to 513 CPU s each. The run ended SIGNOFF FAIL on one dco run (slow,
sample 4) whose record was cut short (:doc:`failures/dco-t0-attempt-3`).

The ``.ci/run`` of commit 020db74, which lengthens the dco bench's record, ended SIGNOFF
OPEN (11 of 25 spec items passed, every other one pending) in a clean clone with an empty
HOME in 30.9 minutes of wall time and 238 minutes of user time on 8 cores. Its loop
figures equal those of 5496d0c, in 2,100, 1,628 and 2,502 CPU s at typ, slow and fast, and
its dco runs took 497 to 562 CPU s each.

On commit 5ce09ab the loop bench at typ took 1,749 CPU s at its own steps and 1,832 s with
both steps halved (:doc:`step_study`), and ``make loop-whole``'s bench took 2,667, 1,898 and
3,670 CPU s at typ, slow and fast (:doc:`loop_bench`), each with three to six other runs
sharing the machine.

The code retiming (:doc:`code_retime`, commit 2f02b73, schematic) adds 206 devices to each
transistor deck of the loop bench, and its clocks switch every period.
``SIGNOFF_CORNER=typ SIGNOFF_DIR=/tmp/cl3-runs/loopc_typ nice -n 5 build/venv/bin/python -m
cauvet.loop_bench`` took 2,147 CPU s and 27.5 minutes of wall time with a load of 7 to 9 on
the 8 cores, against 2,100 s at typ in the sign-off run of commit 020db74. Its runs took, by
the elapsed times in the ngspice logs, 297 s (first quiet run), 29 s and 628 s (settling
chain) and 293 s and 757 s (transistor chain), against 192, 616, 214 and 496 s on commit
9e4b6d6 with a load of 3 to 5. The loop bench was not timed with the retiming at slow or
fast.

The dco bench, which now carries the retiming block in every deck and runs one more deck
for the code line margins, took 609 CPU s at typ on commit 7e2500c and 602 and 552 s at slow
and fast on commit 2f02b73 (no mismatch, with a load of about 9), against 364, 386 and 346 s on commit 72dc90d. Its
``--margins`` mode (band ends and three margin decks, not in the sign-off run) took 372,
427 and 331 CPU s at typ, slow and fast at a 10 ps step, and 776 s at slow and 488 s at
fast at 5 ps. No sign-off run has been made with the retiming.

The loop bench with the PFD, TDC and divider at 0.2 fF/um (commit b873645, schematic) was
run by hand at each corner in turn (``SIGNOFF_CORNER=C nice -n 5 build/venv/bin/python -m
cauvet.loop_bench``), with other runs sharing the machine at a load of 4 to 5 on the 8
cores. Every deck found its operating point on KLU, so no sparse retry ran.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU time
     - Wall time
     - First quiet run
     - Settling chain
     - Second quiet run and ten-cycle run
   * - typ
     - 1,845 s
     - 19.5 min
     - 205 s
     - 29 s and 653 s
     - 212 s and 649 s
   * - slow
     - 1,413 s
     - 13.7 min
     - 161 s
     - 24 s and 584 s
     - 162 s and 434 s
   * - fast
     - 2,252 s
     - 26.1 min
     - 299 s
     - 27 s and 669 s
     - 312 s and 877 s

The transistor chain is the longer one at typ and fast and the settling chain at slow.
Against the sign-off run of commit 5496d0c on the lighter loads (1,974, 1,555 and 2,347
CPU s, with the whole sign-off run sharing the machine) the CPU time is lower at every
corner. The two sets ran under different loads of the machine, so the loads' own cost in
CPU time is not resolved by them.

The full-scope dco deck of commit 2a1c890 (schematic of 5ce09ab, 10 ps step, no
mismatch) took 1,593 CPU s at typ and 1,619 s at slow
(``SIGNOFF_CORNER=C nice -n 5 build/venv/bin/python -m cauvet.dco_scope``, both at once
with a load of 8 to 9 on the 8 cores). Its runs of band ends, band 0, band 1, band 15 and
band 4 took 251, 167, 210, 637 and 329 s at typ, and 316, 218, 275 and 810 s at slow,
where band 1 is the lock band. That is about 1.2 CPU s a simulated nanosecond, against the
plan's 16 CPU minutes a run, so the sign-off keeps the one-band bench
(:doc:`failures/dco-scope-attempt-2`). With slow mismatch samples 1 and 2 (``signoff sim``,
commit cc08511) it took 1,706 and 1,725 s. Holding each band's first code for 30 ns
after the start (commit 7c41ce8, :doc:`failures/dco-start-settling`) took it to 2,178 s
at typ and 2,108 s at slow, and ``make dco-sweep BANDS=0 SAMPLES=1 CORNERS=typ`` (commit
5ccf067) took 225 s for band 0 at typ with sample 1.

The ``.ci/run`` of commit ec2eb71, with the code retiming and the 0.2 fF/um loads, ended
SIGNOFF OPEN (11 of 25 spec items passed, every other one pending) in a clean clone with an
empty HOME in 43.5 minutes of wall time on 8 cores. Its loop bench took 2,587, 2,002 and
3,000 CPU s at typ, slow and fast, and its dco runs 794 to 887 CPU s each, against 497 to
562 s before the retiming, which every dco deck now carries, and its margins deck.

The dco bench with each band's first code held after the start (30 ns from rest in each of
its three decks, 10 ns after each of the 15 band changes) and the macro's loads on fb and
dith_clk (commit f58f563, schematic, no mismatch,
``SIGNOFF_CORNER=C nice -n 5 build/venv/bin/python -m cauvet.dco_bench``) took 1,351 CPU s
at typ and 1,248 s at slow, the two at once with six to eight other runs sharing the 8
cores. The holds add 240 ns to the simulated time, about 2 CPU s a nanosecond, against 794
to 887 s a run in the sign-off run of ec2eb71. At that rate the fifteen dco runs of a
sign-off run need about 7,000 CPU s more, some 14 minutes of wall time on 8 cores if the
machine is otherwise full, on top of that run's 43.5 minutes, and each dco run comes
nearer its 55-minute time-out. The bench therefore holds none after a band change, where
the first period already lies within 0.4 ps of the settled one, and holds the first code
after a start from rest for five time constants of the bias at the corner (20 ns at typ,
30 ns at slow, 13 ns at fast). On commit 951ddd2, with the macro's 8 fF on dco_out, it took
716 CPU s at typ and 763 s at slow without mismatch, three dco runs at once and no other
load (:doc:`dco_bench`).

``make bench-divider`` with the product's fine2 and bias in place of the copy of fine2's old
inverter (commit f58f563, schematic) took 987 CPU s at typ, 1,954 s at slow and 2,185 s at
fast, with up to eight other runs sharing the machine, against 870, 449 and 303 s on commit
b873645. It tried two clocks at typ, where the search stops at its top, and seven at slow
and at fast. The earlier deck stopped at the top at fast.

The sign-off's CPU time
-----------------------

The sign-off's total CPU time sets its wall time, since its runs share the 8 cores
(DR-36), so the budget is the total: at most 400 CPU minutes for the sign-off with the
model and logic benches, with the dco bench at most 16 CPU minutes a run and the model
bench at most 6 a corner. The ``.ci/run`` of commit d65b9ad took 398 CPU minutes and
51.5 minutes of wall time in a clean clone, with the fifteen dco runs at 956 to 1,171 CPU s
each (about 267 CPU minutes) and the loop bench at 2,651, 2,013 and 3,151 CPU s.

The dco bench of commit ea6f262 runs its band ends at 15 ps (13 ps at fast) and measures
the fine sweep and the code line margins in one run through the retiming, at 10 ps (6.5 ps
at fast), in place of a sweep on direct lines and a separate margins deck
(:doc:`dco_bench`, :doc:`step_study`). Its ``.ci/run`` in a clean clone with an empty HOME
and ``../shared`` beside it (``/usr/bin/time -v bash .ci/run``) ended SIGNOFF OPEN with 11
of 25 spec items passed and every other one pending, in 32.2 minutes of wall time and
14,586 CPU s (243.1 CPU minutes, user and system, 7.6 cores on average). Its spec check
took 1,890 s of wall time. The figures below are the CPU times that each bench printed,
``cpu_s_NAME`` for each ngspice run and ``cpu_s`` for the bench, and the wall times from
its log files. Each run's figure is user and system time, and so is the dco bench's
``cpu_s``; the loop bench's ``cpu_s`` was user time alone in this run and is user and
system time since, like the others. System time was 0.3 % of the run's total.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Runs
     - CPU time
     - Wall time
   * - dco, typ, samples 1 to 5
     - band ends 242 to 244 s, sweep 256 to 260 s
     - 498 to 504 s
     - 29.5 to 30.0 min
   * - dco, slow, samples 1 to 5
     - band ends 306 to 307 s, sweep 233 to 239 s
     - 540 to 545 s
     - 30.8 to 30.9 min
   * - dco, fast, samples 1 to 5
     - band ends 213 to 215 s, sweep 356 to 363 s
     - 569 to 577 s
     - 31.3 to 31.5 min
   * - loop, typ
     - preset 162 s (four runs), quiet 285 s, settling quiet 26 s, second quiet 320 s,
       settling 661 s, transistor 713 s
     - 2,162 s
     - 25.8 min
   * - loop, slow
     - preset 108 s (four runs), quiet 229 s, settling quiet 23 s, second quiet 235 s,
       settling 620 s, transistor 550 s
     - 1,763 s
     - 19.5 min
   * - loop, fast
     - preset 108 s (three runs), quiet 356 s, settling quiet 31 s, second quiet 402 s,
       settling 676 s, transistor 913 s
     - 2,483 s
     - 30.9 min

The fifteen dco runs took 8,080 CPU s (134.7 CPU minutes, against about 267 on d65b9ad)
and the loop bench 6,408 s (106.8 CPU minutes, against 130), and pytest and the builds
the rest. The dco runs are niced, so they end last while the loop bench keeps its cores.
The ``.ci/run`` of commit bf96add, whose sweep ran at 10 ps at fast as well, took 33.5
minutes and 14,636 CPU s, with dco runs of 510 to 586 CPU s and a loop bench of 2,136,
1,679 and 2,515 CPU s.

The loop bench makes its preset and its first quiet run, and then runs its settling chain
(the settling quiet run and the settling run) and its transistor chain (the second quiet
run and the transistor run) at once, one ngspice process each. A split into a settling and
a transistor bench would give each bench its own preset and quiet run and shorten no path,
because the fast loop bench, the longest, ended about 0.6 minutes before the last dco run;
the bench stays whole, and its rows keep the locked names loop.*. Of the 400 CPU minutes,
about 157 remain for the model and logic benches.

The ``.ci/run`` of commit 6c00a18, with the same decks and the loop bench's ``cpu_s`` as
user and system time, ran in a clean clone with an empty HOME in 34.8 minutes of wall time
and 15,853 CPU s (264.2 CPU minutes), SIGNOFF OPEN with 11 of 25 spec items passed and
every figure of the dco and loop benches equal to that of ea6f262. Its dco runs took 549 to
635 CPU s and its loop bench 2,330, 1,822 and 2,685 CPU s at typ, slow and fast, about 8 %
more than in the run of ea6f262 on the same decks.

The model bench
---------------

The ``.ci/run`` of commit a7e1960, with the model bench and the loop bench's own PFD and TDC
transfer, ran in a clean clone with an empty HOME in 52.9 minutes of wall time and 21,461
CPU s (357.7 CPU minutes), SIGNOFF OPEN with 15 of 25 spec items passed. The model bench took
1,617, 1,556 and 1,610 CPU s at typ, slow and fast, against the plan's 6 minutes a corner: the
ring's kicks (about 600 s), its ``.noise`` run (about 100 to 180 s), the TDC transfer (about
240 s), the two DCO runs (about 170 s) and the divider's three chirps (about 75 s), with
about 10 s of Python (:doc:`failures/ring-noise-cpu-time`,
:doc:`failures/model-blocks-tdc-cost`). The loop bench took 2,567, 2,072 and 2,945 CPU s, of
which its TDC transfer at 20 ps took about 160 to 180 s. The sign-off ran with ``-j`` of 2.5 a
core, so 20 of its 21 runs started at once and the model bench at fast started about 36
minutes into the run and ended last. Starting all 21 at once (``-j`` of three a core) would
remove that wait, but it has not been run in a whole sign-off, so the Makefile keeps 2.5 a core. The run of commit 3be6583 had stopped the model bench at typ and fast
at its 20-minute time-out and took 46.3 minutes.

Two cuts of the model bench's ngspice runs were kept on branch dr43 (DR-43), each compared once
with the whole bench at typ (:doc:`model_bench`, ``signoff sim signoff/cauvet.toml model
--corner typ``, schematic blocks): the ring's kicks one period and a step apart, and one mixing
output for both with the ``.noise`` run's operating points by source stepping. Three more were
taken back. The bench before the cuts (commit d1def8a) took 1,400 CPU s at typ: the kicks 671 s,
the TDC transfer 272 s, the two DCO runs 203 s, the ``.noise`` run 140 s, the divider's chirps
96 s and the Python 18 s. With the two cuts (commit 99f3b82) it took 1,326 CPU s in a run
with more load from other runs, about 1,000 s at the load of the run before by the decks' CPU
times side by side. The plan's 6 minutes a corner is not reached, and the slow and fast corners
were not run.

The control logic
-----------------

The ``.ci/run`` of commit 610fad0, which adds the logic bench, the start-up runs of the model
bench and the fault of the band move, ran in a clean clone with an empty HOME in 42.6 minutes of
wall time and 19,200 CPU s (320.0 CPU minutes: 19,124.5 s of user and 75.5 s of system time),
SIGNOFF OPEN with 17 of 25 spec items passed. pytest took 116 s of it and the sign-off's spec
runs 40.2 minutes.

======== ==================================== ======================================
bench    CPU s (typ, slow, fast)              wall (start to end of the run)
======== ==================================== ======================================
loop     2,365; 1,912; 2,697                  from the start, 29.3, 22.7 and 34.5 minutes
model    1,385; 1,305; 1,396                  21.4 and 19.8 minutes from the start; fast
                                              waited 19.8 minutes for a slot and took 17.6
dco      496 to 499; 523 to 534; 552 to 562   fifteen runs, niced, beside the others
logic    11.6, once                           15 s, once the slow model bench ended
======== ==================================== ======================================

The model bench's start-ups from reset add about 3 CPU s of Python a corner. The fast model
bench again waited for a slot at 2.5 runs a core and ended last, 37.4 minutes into the spec
runs, and the fault of the band move took 10 s after them. The run of a7e1960 took 52.9 minutes
with the same benches but for the logic; the loop and model benches took 2,072 to 2,945 and
1,556 to 1,617 CPU s there, so the shorter wall time here follows from their lower CPU time,
whose cause was not looked into.

The ``.ci/run`` of commit 6fa2cbb, which changes only the model bench's TDC walk at a crossing,
took 44.7 minutes of wall time and 18,962 CPU s (316.0 CPU minutes), SIGNOFF OPEN with the same
17 of 25 items passed.
