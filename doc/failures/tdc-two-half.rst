Two-half TDC too slow for the whole transistor loop
===================================================

Commit d4dde31 holds a TDC of two identical halves. The up half's chain starts on
up and is sampled on dn, the dn half's chain starts on dn and is sampled on up, and
q_k is the OR of the halves' tap k, with sign taken from the up half's first tap.
No gate sees up and dn switch together, so the transfer is linear through zero.
The chain stages are skewed for the one edge each passes, which took the step from
35 ps to under 20 ps, and the wire loads were raised to 0.2 fF/um (0.3 in the
chains). The tdc bench on that sheet (``cauvet.tdc_bench`` with a 6 ns period and
``.option trtol=1``, schematic) gave these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - tau (ps)
     - Zero bin
     - INL (steps)
   * - typ
     - 18.8
     - 20 ps, centred at +2.5 ps
     - 0.79
   * - slow
     - 27.2
     - 50 ps, centred at 0
     - 0.99
   * - fast
     - 13.3
     - none, one count from -17.5 to +17.5 ps
     - 0.88

The zero bin's width is set by the stop path's first inverter (0.95 um pmos), which
moves it by about 12 ps for 0.1 um and does not track the chain over corners. Odd
and even steps differ by up to 10 ps, and some odd codes are missing at slow.
With the stop inverter at 1.3 um the zero bin was 45 ps wide at typ, and the model
then missed lock in 94 of 288 typ cases at N = 5 by drifting across the bin.

The transistor loop at typ with the 1.3 um version (``python -m cauvet.loop_bench``,
schematic, kp 34, ki 4, gear 32) locked: initial error 218.7 ps, worst cycle
121.8 ps, drift 0.73 ps, static phase error -109.0 ps, power 1.067 mW. It took
2,509 CPU s against 1,471 s with the first-cut TDC. The sheet of commit d4dde31, with the
0.95 um stop inverter, also locked at typ in the same bench (kp 33, ki 4), with other runs sharing the machine:
initial error 208.1 ps, worst cycle 108.8 ps, drift 1.56 ps, static phase error
-102.1 ps, power 1.068 mW, 2,610 CPU s. The loop runs are longer because the TDC went from 556
to 1,186 devices. Three such runs in parallel would leave the sign-off run near its
45 minute limit for the loop bench and ``.ci/run`` near 60 minutes, and each is over the
30 minutes a corner above which the specification puts two runs in the place of the
whole transistor loop. The first-cut TDC was kept in the product for a while (ddf5a9f),
and the two-half TDC came back (fb5738c) with the loop bench rebuilt on those two runs: a
settling run on a behavioural DCO and dividers with the transistor PFD and TDC, and ten
reference cycles on transistors (see :doc:`../loop_bench`). The ngspice timestep failure
seen once in the tdc bench sweep at default trtol did not occur in the loop decks run at
typ.
