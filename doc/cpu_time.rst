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
     - the loop bench at typ in the sign-off run of commit 8e2809d, and ``make loop`` alone
       on commit f2af447
     - the preset search on the DCO, 62 ns of the whole loop with the reference held low,
       and 46 reference cycles of the closed loop, 1,567 transistors
     - 1,391 s (23.2 min) in the sign-off run, 1,471 s alone; 1,231 s at slow in the same
       sign-off run
     - 24 min

The loop run at typ is about the plan's 24 minutes (23.2 in the sign-off run, 24.5 alone)
and stays under the 30 minutes a corner above
which the specification's two-run method would take its place (see
:doc:`failures/loop-cpu-time`). The dco bench meets its budget only because it sweeps
the fine codes in one band (see :doc:`failures/dco-cpu-time`).

The two-half TDC of commit d4dde31 (1,186 devices against 556) took the loop run at typ
(``python -m cauvet.loop_bench``, schematic, with other runs sharing the machine) to 2,610
CPU s, and 2,509 s with its stop inverter at 1.3 um, about 1.7 times the first cut. A 40 ns
slice of the closed-loop deck (schematic) took 215 s against 131 s. Three such runs would leave the loop bench near its 45 minute limit in
the sign-off run, so that TDC is not in the product yet (see :doc:`failures/tdc-two-half`).

The whole ``.ci/run`` of commit 8e2809d took 34.9 minutes of wall time on 8 cores
(152 CPU minutes).
