TDC start and stop paths out of balance
=======================================

With the stop made of a NAND and three tapered inverters into the 33 sampler
clocks, the stop arrived 216 ps after the second edge while the start reached
the chain 147 ps after the first, so the TDC read two counts at zero delay.
The start path was given three inverters after the NOR, and both paths were
then matched against the samplers' aperture rather than against the clock's
mid-rail crossing.

A second effect remained near zero delay. When up and dn rise within a few
tens of ps of each other, both pull-down devices of the NOR conduct, so the
start comes up to 25 ps early, and the NAND's stack makes the stop about 10 ps
late. The count then stuck at one over about 100 ps around zero. The NOR and
the NAND now drive light first inverters, which cut the NOR's share to 16 ps. The
count still never reads zero. At typ it reads one, with the arbiter's sign,
from -70 ps to +60 ps.

Local inverters on up and dn, with the start and stop gates driving light first
stages, showed the effect in the waveforms of one cycle at typ (tdc bench deck on
scratch variants of the schematic netlist, not committed). At zero delay the
start gate's output came 13 ps early and its slope was steeper, which moved the
start another 10 ps at the next stage, and the stop gate came 9 to 11 ps late.
The effect faded over about 40 ps of delay, the gates' own transition time, and
the first bin stayed about two steps wide. A mutex with a metastability filter in
the start path was tried next, but its filtered grant rose 60 to 100 ps after the
mutex and never came at zero delay. A TDC with no gate that sees both inputs is
described in :doc:`tdc-two-half`.
