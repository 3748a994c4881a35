Ten-cycle run at fast held off by kp after the loop repairs
===========================================================

Commit f227ab7 carries the loop repairs of the review's DR-23,
DR-24, DR-27, DR-28 (kp designed at N = 4 with the missed edge), DR-30 and DR-31: the
preset from a quiet run with the modulator running, the gear that ends when the error stops falling, the mean
TDC word in the lock definition, the model's replay of the ten-cycle run and KLU. Its
loop bench locked at typ (``make loop``) and slow (``signoff sim signoff/cauvet.toml loop
--corner slow --out build/signoff/loop_slow``) and missed at fast (the same with
``--corner fast``), on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - kp, ki registers
     - 31, 4
     - 34, 4
     - 34, 5
   * - deck's period at the bare preset (ps), preset moved
     - 1,998.70, 23.51 to 23.76
     - 1,993.18, 26.40 to 27.50
     - 2,001.08, 11.04 to 10.71
   * - settling run: drift, worst \|x\|, mean word, phase error
     - 2.86 ps, 10.2 ps, 0.00, +3.93 ps
     - 4.10 ps, 19.1 ps, 0.00, +10.47 ps
     - 0.59 ps, 8.6 ps, 0.00, -2.04 ps
   * - ten-cycle run: first error set, seen (ps)
     - 94.0, 109.0
     - 136.0, 232.5
     - 66.5, 16.5
   * - ten-cycle run: TDC words
     - 7 6 5 4 3 2 2 1 0 -1
     - 10 8 8 6 4 3 2 2 0 0
     - 3 in every cycle
   * - slope measured, replayed by the model (codes a TDC step)
     - -0.114, -0.114
     - -0.138, -0.138
     - +0.320, +0.320
   * - drift over cycles 4 to 10 (ps a cycle)
     - -13.8
     - -24.3
     - -0.4
   * - count, sign, loop.locked
     - 1, 1, 1
     - 1, 1, 1
     - 1, 0, 0
   * - CPU time of the bench
     - 1,395 s
     - 1,262 s
     - 1,826 s

At fast the first comparison saw 16.5 ps where 66.5 ps was set, and the errors then
stayed between 15.8 and 21.9 ps with the TDC reading 3 in every cycle: kp held the ring
on a frequency offset of about 0.4 code (0.36 code through kp at 3 steps), with the gear
ended at the fifth sample and ki = 5/4096 moving the integrator by 0.004 code a cycle. The
errors span 6 ps, so the slope of the held code against them is noise and came out
positive. The replay gave the run's codes exactly, so the logic did what the model says;
the miss is the preset, which the quiet run with kp = ki = 0 put 1.3 ps a period away from
the ring of the closed run at fast (a fine step is 2.96 ps there). The ring's simulated
period moves by 1 to 3 ps with a deck's other time points (DR-22), and the quiet run and
the ten-cycle run differ in their events. A model fit of the typ and slow ten-cycle runs
(``cauvet.model.simulate`` from each run's first error over preset errors in 0.01 code
steps and 16 dith_clk phases) puts their presets 0.29 and 0.36 code below the closed
ring's lock code, on the same scale.

The KLU check of the same commit (``python -m cauvet.loop_bench --sparse
build/runs/typ/loop``, 276 CPU s on the sparse solver) gave feedback edges within
0.02 ps of KLU's for the first three edges of the quiet run at typ and 0.64 ps for the
last two, and dith_clk edges within 0.02 ps until 44 ns and 0.66 ps after.

The repairs stay off the product until the preset holds for the closed ring at every
corner, and the loop bench runs as in commit 7aefac8, which locked at typ, slow and fast.
