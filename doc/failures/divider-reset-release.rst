Reset release close to a clock edge moved the first fb edge
===========================================================

The first testbench raised rst_n half a clock period before a rising clk edge. Reset holds the precharged
node of every flip-flop low, and that node recharges only while clk is low, so a release that reaches the
flip-flops late in the low phase is not seen by the next edge. At typ the first fb edge came one edge late
at 2000 MHz and almost 90 ps late at 1400 MHz, which the interval check flagged. The testbench now
releases rst_n a fifth of a period after a rising edge. The first counted edge is the first rising clk
edge after a low phase that begins with rst_n already high at the flip-flops.
