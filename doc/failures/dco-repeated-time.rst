Repeated time points in the dco bench waveforms
===============================================

The first whole run of the dco bench stopped after run (a) with "time is not strictly increasing".
ngspice's wrdata writes the same time twice at each breakpoint, and the code lines put a breakpoint at
every PWL corner. The bench now drops every sample whose time does not advance before it measures.
