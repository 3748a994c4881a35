Start-up time of the logic bench's simulation
=============================================

A first run of three short cases took 7.2 s of wall time for 0.5 s of simulation. Python's
import timing inside ``vvp`` showed 5.4 s in ``cauvet.model``, of which 2.9 s went to
``scipy.signal`` and 1.6 s to ``matplotlib.pyplot`` (through ``control``), against 0.8 s for
the same import outside the simulator. cocotb installs pytest's assertion rewriting for every
module that matches ``COCOTB_REWRITE_ASSERTION_FILES``, whose default ``*.py`` takes in every
file of scipy, control and matplotlib.

The bench sets that variable to its own two files, ``test_ctrl.py`` and ``ctrl_bench.py``, and
runs the simulation with one OpenBLAS thread. The same run then took 2.1 s, and the whole bench
takes about 9 CPU seconds.
