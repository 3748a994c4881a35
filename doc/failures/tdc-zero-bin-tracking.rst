TDC zero bin does not track over corners
========================================

The two-half TDC's zero bin is the difference of two long paths. At typ, with up and dn
60 ps apart, the start path (up to the first tap t_1) takes 164 ps and the sampler's
first stage then needs 87 ps to charge node a through its two 0.2 um pmos in series after
a falling tap. The stop path (dn to the sampler clock) takes 228 ps. Every inverter of
both paths moves by 0.68 to 0.75 of typ at fast and 1.39 to 1.42 at slow, but the
sampler's node a moves by 0.66 and 1.50 (57 and 130 ps), so the half-width of the bin,
about 10 ps at typ, goes to about 0 at fast and 25 ps at slow. The stop path's first
inverter is not the only cause. These times come from one cycle of the tdc bench deck
on the schematic netlist of commit 0dfff40 with crossings printed for each node.

Three changes were simulated on hand-edited copies of the netlist (tdc bench deck,
``cauvet.tdc_bench`` sweep segments, 5 ps delay steps) and none is in the sheets.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - one taper a input drives its own half's chain and the other half's sampler clocks,
       so start and stop pass the same gates
     - no count from -40 to +100 ps at typ and from +20 to +75 ps at fast: the sampler's
       setup (about 120 ps at typ) is then not made up by any stop delay
   * - 2
     - a replica of the sampler's first stage ahead of the stop inverters, and 4 chain
       stages with the chain's load ahead of the chain
     - count 4 to 5 at zero delay at typ: the replica delays the clocks by about 100 ps
       more than the sampler's own setup
   * - 3
     - the same replica with 8 chain stages ahead of the chain
     - zero from -17.5 to +2.5 ps at typ (20 ps, centred at -7.5 ps), -12.5 to +2.5 ps
       at fast (15 ps), and -17.5 to -7.5 ps at slow (10 ps, with a count of 2 from
       0 ps), so the bin moves off centre and its first bins are uneven

Earlier figures
---------------

The 50 ps zero bin at slow is 1.8 steps, and at fast the TDC reads one count from -17.5 to
+17.5 ps (:doc:`tdc-two-half`). The next attempt is a sampler with a short setup or a
replica matched to it.
