TDC chain stage slower than planned
===================================

The first chain stage (nmos 0.3 um, pmos 0.6 um) loaded by a sampler of the same
input size gave 47 ps a stage at typ, against the planned 20 ps. A fanout-of-one
inverter of the kit measures about 26 ps at typ with the model's own junction
areas. The stage was widened to 0.8 um and 1.2 um so that its own load
dominates, which brought it to about 32 ps with the smallest sampler input. The
sampler input that aligns the rising and falling apertures is larger, and the
fitted LSB is now 35 ps at typ. An inverter chain with a sampler on every tap
cannot reach 20 ps a stage on sg13_lv, so tau, the range and the loop gain
N*dT/tau are carried at the measured value.
