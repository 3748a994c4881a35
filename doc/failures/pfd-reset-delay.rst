PFD reset delay too long
========================

The first reset path used four inverters with 0.4 um gates after the NAND of up
and dn. Together with the flip-flops' own reset path it made up and dn pulses
that ended 750 ps after the second edge, which wastes chain recovery time and
lengthens the dead time of every cycle. Two minimum-length inverters give
400 ps at typ, and the TDC still captures a stable word before the reset at
the slow corner.
