Bias took more than 20 ns to settle
===================================

The first bias had 4 um by 2 um gate capacitors on vbn and vbp, and the
fine2 sources were 0.5 um long. Together they put about 2 pF on the bias
nodes, and vbn had only reached 0.37 V of its 0.55 V at 20 ns. The gate
capacitors were removed, because the 48 source gates already decouple both
nodes, and the fine2 sources were shortened to 0.26 um. vbn now reaches 95 %
of its final value 25 ns after en rises.
