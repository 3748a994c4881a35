Ring noise: the estimate runs far over its CPU budget
=====================================================

The model bench allows about 120 CPU s a corner for the ring noise. The whole estimate with
8 kicked nodes and 20 kicks a node cost 1,364 CPU s at typ and 1,331 s at slow (schematic, working
tree on top of 5d70e9e), of which the kick run took 1,115 s and 1,018 s and the ``.noise`` run
249 s and 313 s. The loop preset that the plain hand run starts with added 150 s at typ and 103 s
at slow.

The bare DCO deck has 3,143 equations and about 840 PSP devices, so a time point costs about
14 ms (3.5 iterations of 4 ms). At the 10 ps step that jitter needs, the kick run costs 1.4 to
1.6 CPU s a simulated nanosecond with other runs sharing the machine, and its transient operating
point about 17 s. The start hold alone (20 ns at typ, 30 ns at slow) takes 30 to 45 s, and the
kicks take 20 x 2.05 periods, 82 ns, a node. The budget therefore holds about 20 kicks in all,
one node's worth. Each ``.noise`` analysis costs about 1.4 s, mostly its operating point, and
there are 20 phases times 8 nodes.

This is not fixed. The module takes fewer nodes (``nodes``, each with its weight) and fewer kicks
(``kicks``, at least 8), which cut the CPU in proportion and the resolution of gamma with it. The
figures in :doc:`../ring_noise` are from the whole set. No set of nodes that stands for the whole
ring fits in 120 s at this deck's cost, so the budget or the deck must change.

The model bench's kick run now reads each kick from half a period after it, with the kicks one
period and a step apart, and one mixing output stands for both, which takes its kick run from
385 to 203 ns at typ (:doc:`../model_bench`).
