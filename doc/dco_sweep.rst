DCO sweep of every band
=======================

This page is written by ``cauvet/dco_sweep.py`` (``make dco-sweep``) from its result table
``build/dco_sweep/result.csv``. The sweep runs the full-scope deck's 64-code sweep
(``cauvet/dco_scope.py``) in each of the 16 bands with the sign-off's mismatch samples at typ,
slow and fast, the codes changed through kit buffers at dith_clk edges as in the loop. Only the
fourteen fine lines that reach the retiming are driven, because f1a_7, f2_7 and f1b_0 to f1b_7
end at the macro's port. The figures come from the schematic.

The table below was made by ``python -m cauvet.dco_sweep --bands 0 --samples 1 --corners typ`` on commit 5ccf067. It holds 1 of the
240 band runs of the whole sweep, 1 of them measured.
That run still drove all 24 fine lines, which gives the same periods
(:doc:`failures/dco-scope-attempt-3`).
The full sweep has not been run yet, so no row of the specification is judged over every
band from this page.

Band runs
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Band
     - Code 0 (ps)
     - Code 63 (ps)
     - Mean step (ps)
     - Largest step over mean (code)
     - Reversals (codes)
     - CPU (s)
   * - typ
     - 1
     - 0
     - 951.8
     - 1225.6
     - 4.35
     - 1.40 (47)
     - none
     - 225.4
