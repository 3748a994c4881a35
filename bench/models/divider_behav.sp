* behavioural divider for the loop bench

.subckt divider_behav clk rst_n fb dith_clk params: ratio=5 count=0

* the counter is frozen, not cleared, while rst_n is low
agate [clk rst_n] clk_run clock_gate
adivide clk_run fb divide
atoggle clk dith_clk toggle

.model clock_gate d_and(rise_delay=1p fall_delay=1p)
.model divide d_fdiv(div_factor={ratio} high_cycles=2 i_count={count} rise_delay=30p fall_delay=30p)
.model toggle d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=30p fall_delay=30p)
.ends
