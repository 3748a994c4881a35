Integral gain at the 50 degree bound missed lock at slow
========================================================

Commit d691f4b designed the loop's gains at N = 4 with the missed synchroniser edge for
5 MHz and took the largest ki that kept 50 degrees there, scaled by 4/N (ki 17, 18 and 19
over 4096 at N = 5 for typ, slow and fast, against 4 before). The loop bench's settling
runs (behavioural DCO, transistor PFD and TDC, the logic, runs of ``make loop`` and of
``signoff sim signoff/cauvet.toml loop`` on that commit, stopped after the settling run)
gave these figures over the last 32 of 46 cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - kp, ki
     - Drift (ps)
     - Worst \|x\| (ps)
     - Mean TDC word
     - Lock
   * - typ
     - 30, 17
     - 6.01
     - 12.4
     - -0.19
     - yes
   * - slow
     - 32, 18
     - 24.04
     - 26.4
     - -0.16
     - no
   * - fast
     - 34, 19
     - 0.23
     - 5.9
     - -0.19
     - yes

At slow the TDC read 2 and 1 for the last cycles of the approach, which wound the
integrator by about 0.06 code, and then 0 from cycle 14 to 37 while the phase ramped from
+18.3 ps (cycle 17) to -22.9 ps (cycle 38) inside the 50 ps zero bin, about 2 ps a cycle. Nothing returns that
windup until the phase leaves the bin. About 0.7 ps a cycle of that ramp came from the
behavioural DCO, which ran 0.14 ps a period off the target at the preset in that version
of the bench (:doc:`loop-behavioural-slope`). The model, with the preset on the lock code,
shows the integral gain alone is enough to miss: at slow, N = 5, 94 to 96 of 96 starts
miss lock at ki = 19/4096, and none at 4.

Commit f19e11d put ki back at 0.008 kp, with kp still designed at N = 4 with the missed edge. The 50
degree integral share waits for a zero bin of about one tau at slow (``tdc-zero-bin`` in
the pending list), with which the reviewer's model locked at ki = 22/4096.
