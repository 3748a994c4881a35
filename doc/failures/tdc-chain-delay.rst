TDC chain stage slower than planned
===================================

The first chain stage (nmos 0.3 um, pmos 0.6 um) loaded by a sampler of the same
input size gave 47 ps a stage at typ, against the planned 20 ps. A fanout-of-one
inverter of the kit measures about 26 ps at typ with the model's own junction
areas. The stage was widened to 0.8 um and 1.2 um so that its own load
dominates, which brought it to about 32 ps with the smallest sampler input. The
sampler input that aligns the rising and falling apertures is larger, and the
fitted LSB was 35 ps at typ. Widening the balanced stage further gained little,
because a stage's own drain and the next gate then dominate. Each stage passes
only one edge of the start, so the stages were skewed for that edge, with the
strong device for the passing edge and a small one that only resets the tap.
That takes the next stage's idle device off every tap and brought the step to
about 20 ps at typ, with the tap wires at 0.3 fF/um.
