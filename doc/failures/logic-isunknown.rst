$isunknown on a concatenation in Icarus 13
==========================================

The reset test used ``$isunknown`` on the concatenation of every loop output and reported failures whose printed values were all known. A small module confirmed that Icarus 13 returns 1 for a known concatenation. The check now compares the reduction XOR of the outputs with ``1'bx``, which is unknown whenever any bit is.
