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

The ``.ci/run`` of commit 610fad0 ran in a clean clone with an empty HOME in 42.6 minutes of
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

The model bench misses its budget by about four times, and the loop bench's fast corner is the
longest path. Earlier sign-off runs and their tables are kept in the history of this page.

Changes since that run
----------------------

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
model and dco benches are now 100 minutes, and the sign-off's wall time on this machine is over
the 60-minute limit until its CPU is brought back.

The drift bench (:doc:`drift_bench`) joins the sign-off after that run: 36 cases of the start-up
model, four at once, 196.2 CPU s in ``signoff sim signoff/cauvet.toml drift`` on commit de737fe.
