TDC sweep stopped on a timestep failure
=======================================

One segment of the two-half TDC's sweep at typ stopped at 56 ns, exactly on a
reference edge, with "Timestep too small" and trouble at the vss source's
branch. The same delay run alone passed, so the failure depended on the
history of the run. Gear integration failed in the same place. With
``.option trtol=1`` the timestep control is tighter and the segment ran to
the end, so the bench deck sets it. It costs CPU time, about 17 s a cycle at
typ for the whole TDC with its kit buffers.
