Ring noise: no operating point with KLU for the kicked deck
===========================================================

The kicked deck (the bare dco deck with a metered supply and one PWL current source a node)
found no transient operating point at typ, band 5, code 32, with KLU or with KLU and rshunt,
and the sparse solver found it. Every failed attempt cost 20 to 25 CPU s before the run began.
The stopped ring reaches its operating point only through source stepping, which fails on one
solver setting or another with small changes of the deck (as in the dco bench). The ring noise
runs therefore try the sparse solver first, then the sparse solver with rshunt, then KLU and
KLU with rshunt.
