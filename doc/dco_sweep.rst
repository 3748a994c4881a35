DCO sweep of every band
=======================

This page is written by ``cauvet/dco_sweep.py`` (``make dco-sweep``) from its result table
``build/dco_sweep/result.csv``. The sweep runs the dco bench's 64-code sweep in each of the 16
bands with the sign-off's mismatch samples at typ, slow and fast, changing the codes as the
bench does. The figures come from the schematic.

The table below was made by ``python -m cauvet.dco_sweep --bands 0 --samples 1 --corners typ`` on commit 2ed9dae with local changes. It holds 1 of the
240 band runs of the whole sweep, 1 of them measured.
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
     - 1086.5
     - 1357.0
     - 4.29
     - 2.71 (56)
     - none
     - 190.7
