SystemVerilog keywords as signal names
======================================

The calibration block first named its readings ``before`` and its range check ``within`` and
``design``. All three are SystemVerilog keywords (``design`` from configurations, the others from
assertions). Icarus 13 reported syntax errors in a variable list at line 1 of the file and in
unrelated continuous assignments, which did not point at the names. The signals are now
``before_reading``, ``in_range`` and ``target``.
