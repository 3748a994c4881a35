Generated ramp drivers landed on the code inverters
===================================================

The generator first placed the ramp drivers in the same area of the fine1
sheet as the code inverters. Since nets are joined by labels at pin
coordinates, the netlist showed a ramp source wired to f1a_7_n and vdd. The
ramp drivers now have their own area above the span cell, and the netlist
of every change is read back for stray connections.
