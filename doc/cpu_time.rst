CPU time of the long benches
============================

Each bench runs one ngspice process on one thread. The figures are user CPU time on
this machine, from the run named in each row.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Simulated
     - CPU time
     - Plan
   * - dco
     - RUN_DCO
     - DCO_SIM
     - DCO_CPU
     - 8 min
   * - loop
     - RUN_LOOP
     - LOOP_SIM
     - LOOP_CPU
     - 24 min
