Preset codes measured with the loop's step came three codes low
===============================================================

With the bare DCO measured at the loop deck's 20 ps maximum step, the preset for 2.000 ns
at typ was band 4, code 21, while the loop settled near code 24. The bare ring takes the
full 20 ps step and runs about 0.6 % slow, but the loop deck's many events (the TDC, the
divider and the bridges) keep its actual step near 10 ps. The loop then started 12 ps a
DCO period off, swung to -450 ps and had not settled after 46 reference cycles. The
presets are now measured with the dco bench's 10 ps step, which gave code 24 at typ and
matched the loop's settled code.
