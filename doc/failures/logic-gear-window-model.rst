Filter model one edge behind the gear window
============================================

The first filter check with a gear window released the filter's reset after a rising
reference edge and then waited for the next rising edge before its first step, so one
falling edge went by unchecked. The filter counted that edge as its release edge and the
model did not. With gear_cycles at 63 the filter resumed its integrator one edge before
the model, and ``make -f mk/logic.mk test-logic`` reported 10 failures from cycle 62 on.
The reset is now released just after a falling edge, so the first step of the check
falls on the release edge.
