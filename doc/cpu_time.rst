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
     - ``signoff sim signoff/cauvet.toml dco --corner typ --samples 0`` at commit 7140575
     - 16 bands at codes 0 and 63, and the 64 codes of band 4, about 870 transistors
     - 414 s (6.9 min) alone, 479 to 618 s with eight runs sharing the machine in the
       sign-off run of commit 0939a13
     - 8 min
   * - loop
     - the loop bench at typ in the sign-off run of commit 0939a13
     - the preset search on the DCO, 36 ns of the whole loop with the reference held low,
       and 510 ns of the closed loop, 1,567 transistors
     - 1,593 s (26.6 min)
     - 24 min

The loop run exceeds the plan's 24 minutes and stays under the 30 minutes a corner above
which the specification's two-run method would take its place (see
:doc:`failures/loop-cpu-time`). The dco bench meets its budget only because it sweeps
the fine codes in one band (see :doc:`failures/dco-cpu-time`).
