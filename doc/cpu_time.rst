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
     - 414 s (6.9 min)
     - 8 min
   * - loop
     - ``python -m cauvet.loop_bench`` at typ, commit 76e536a
     - the preset search on the DCO, 36 ns of the whole loop with the reference held low,
       and 510 ns of the closed loop, 1,567 transistors
     - 1,652 s (27.5 min)
     - 24 min

The loop run exceeds the plan's 24 minutes and stays under the 30 minutes a corner above
which the specification's two-run method would take its place (see
:doc:`failures/loop-cpu-time`). The dco bench meets its budget only because it sweeps
the fine codes in one band (see :doc:`failures/dco-cpu-time`).
