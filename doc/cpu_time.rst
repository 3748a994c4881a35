CPU time of the long benches
============================

Each bench runs its ngspice processes one at a time on one thread, and the sign-off runs up to
20 benches at once on the 8 cores (``-j`` of 2.5 a core, the dco runs niced), so its total CPU
time sets its wall time (DR-36). The figures are user and system CPU time on this machine, as
each bench prints them (``cpu_s_NAME`` for each ngspice run and ``cpu_s`` for the bench). A
bench's CPU time grows with the load beside it: the same decks took up to a third more in
runs with other benches on the machine.

.. list-table:: Budget
   :header-rows: 1

   * - Item
     - CPU budget
   * - the whole sign-off
     - 400 CPU minutes, and 60 minutes of wall time on 8 cores (aim 30)
   * - dco bench
     - 16 CPU minutes a run, 15 runs
   * - model bench
     - 6 CPU minutes a corner
   * - loop bench
     - 27 CPU minutes a corner
   * - logic bench
     - 2 CPU minutes

Newest sign-off run
-------------------

The ``.ci/run`` of commit 665ed7d ran in a clean clone with an empty HOME in 54.6 minutes of
wall time and 24,210.6 CPU s (403.5 CPU minutes: 24,125.5 s of user and 85.2 s of system time),
SIGNOFF OPEN with 19 of 26 spec items passed and every other one pending. pytest took 209 s of
it and the sign-off's spec runs 50.5 minutes. The benches' own CPU times add up to 23,874 s,
397.9 CPU minutes, at the sign-off's budget of 400.

======== ==================================== ======================================
bench    CPU s (typ, slow, fast)              note
======== ==================================== ======================================
loop     3,082; 2,403; 3,495                  all three finished, within the 100-minute
                                              time-out
model    1,345; 1,249; 1,492
dco      646 to 667; 707 to 718; 752 to 759   fifteen runs, niced, beside the others
logic    21.7, once                           76 cases
drift    161.5, once                          36 cases, four at once
======== ==================================== ======================================

Every deck ran about 1.3 to 1.5 times its CPU time of the run of 610fad0 (42.6 minutes, 320.0
CPU minutes then), the same rise with load that the run of 720c197 showed. The sign-off's CPU now
stands at its budget, so the model bench's cut to its 6 minutes a corner (DR-43) is what frees
room for more. Earlier sign-off runs and their tables are kept in the history of this page.

Changes since the run of 610fad0
--------------------------------

The model bench's ring runs were cut (DR-43), each cut compared once with the whole bench at typ
(:doc:`model_bench`, ``signoff sim signoff/cauvet.toml model --corner typ``, schematic blocks):
the ring's kicks one period and a step apart, read from half a period after each kick, and one
mixing output for both with the ``.noise`` run's operating points by source stepping. Three
more were taken back. Before the cuts (commit d1def8a) the bench took 1,400 CPU s at typ: the
kicks 671 s, the TDC transfer 272 s, the two DCO runs 203 s, the ``.noise`` run 140 s, the
divider's chirps 96 s and the Python 18 s. With the two cuts it took 1,326 CPU s in a run with
more load beside it, and about 1,000 s at the load of the run before by the decks' CPU times side
by side. The plan's 6 minutes a corner is not reached.

The loop bench now reads the codes around its preset after the dco bench's start hold and runs
each quiet run 2 ns longer (:doc:`loop_bench`). Its hand run at the three corners at once on
commit 819f1ff, beside other benches, took 3,373, 2,690 and 3,846 CPU s at typ, slow and fast.
In the ``.ci/run`` of commit 720c197 the model bench took 1,650 and 1,491 CPU s at typ and slow,
and the logic bench 27.3 CPU s for its 74 cases.

The ``.ci/run`` of commit 720c197 in a clean clone with an empty HOME ended SIGNOFF FAIL after
59.7 minutes of wall time and 21,295 CPU s (354.9 CPU minutes), because the fast loop bench (at
90 % of its ten-cycle run) and every niced dco run (still in their band ends) passed the benches'
55-minute time-out. Every other row it measured was met. Its decks took about 1.6 times their
CPU time of the run of 610fad0: the loop bench's settling deck at slow, which has not changed,
took 1,030 against 620 CPU s, and the loop bench took 3,936 and 3,146 CPU s at typ and slow and
the model bench 1,650, 1,491 and 1,917 CPU s at typ, slow and fast. The time-outs of the loop,
model and dco benches are now 100 minutes, and the run of 665ed7d above took 54.6 minutes of
wall time with them.

The drift bench (:doc:`drift_bench`) joined the sign-off with commit c9857cd: 36 cases of the
start-up model, four at once, 196.2 CPU s in ``signoff sim signoff/cauvet.toml drift`` on commit de737fe.
