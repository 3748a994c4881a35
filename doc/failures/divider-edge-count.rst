Divider testbench miscounted fb edges
=====================================

The testbench counted rising edges as the mean of an edge vector times its length and compared the result
with the expected count. The product is not an exact integer, so runs with correct waveforms were reported
as failures (every ratio at 1600 MHz at the slow and fast corners). The count is now rounded before the
comparison.
