Testbench reads at the falling edge
===================================

The first directed test of ``cauvet_ctrl`` waited for a state with ``@(negedge ref_clk)`` and read
the state in the same time step. Icarus may run the testbench before the edge's nonblocking
updates, so the wait sometimes ended one edge late. The test then found the filter's gear window
at 2 samples instead of 1 after the release, and a calibration one sample short. A recorder of
``posedge locked`` raced the same way with a ``wait (locked)``, and the check read the lock time
before it was written. Each wait now goes on 200 ps past the edge before it reads, and values from
before the edge are read in an always block at the edge.
