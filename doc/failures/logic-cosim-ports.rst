d_cosim ports wider than 32 bits
================================

The first wrapper had one input vector of 36 bits and one output vector of 40 bits. ngspice hung in the transient with no output, and a test module with a 33-bit input returned wrong bits. The Icarus shim of d_cosim keeps the value of each port in a single 32-bit word.

The wrapper now has two vectors on each side, none wider than 32 bits: ``control[3:0]`` and ``thermometer[31:0]`` in, ``coarse[15:0]`` and ``fine[23:0]`` out. The instance line still has exactly one bracket of inputs and one of outputs, because d_cosim has one input port and one output port and the shim deals the bits out to the module's ports in declared order, msb first. An instance with one bracket for each of the four vectors ran, but d_cosim takes its second bracket as the output port, and the behavioural loop ran away (first error 488 ps, 4.6 ns at the end).
