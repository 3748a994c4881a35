Reset without an edge in the logic test
=======================================

The testbench first declared ``rst_n`` with the value 0. The asynchronous resets never fired because no negative edge occurred, so clr stayed unknown until the first falling reference edge and the dith_clk flops until their first clock. The reset test reported unknown outputs. ``rst_n`` now starts unknown and falls at 100 ps, and outputs are checked from then on.
