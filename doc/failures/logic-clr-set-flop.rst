clr flop with an asynchronous set
=================================

clr was first a negative-edge flop that reset to 1. Yosys mapped it to ``$_DFF_NN1_``, a flop with an asynchronous set, and the kit's flops without scan have an asynchronous reset only. The flop now resets to 0 as ``released`` and clr is its inverse.
