The first ramp drivers were far too weak
========================================

The first ramp drivers had 1 um by 1 um sources, a quarter of the bias
current. Against the gate load of 16 buffers the ramp took about 1 ns to
cross half the supply, and in the weights bench no slot reached p1a within
its measurement window. The sources were widened to 20 um and 10 um (about
ten times the bias diodes), and the ramp now spans about 1.7 times the
ca to cb spacing at typ.
