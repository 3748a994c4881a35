Logic lost under a mixed-case folder
====================================

In two ``.ci/run`` runs on clean clones (commits 5335b74 and d389f8a) the loop deck with
the reference held low measured a period of 1,092 ps at typ and 1,567 ps at slow, where the
bare DCO gave 1,997 ps at the same code. The preset was then moved to its clamp at code
63.999 and neither loop locked. Runs in ``/work/main`` measured 1,998 ps.

The clones lay under folders made by ``mktemp``, whose names mix upper and lower case.
ngspice lowercases the strings of a ``.model`` line, so d_cosim was given a path that does
not exist. It printed ``Unable to open input file`` and two warnings of mismatched port
counts (36/0 and 40/0), none of which starts with ``Error``, and ran with no logic: every
code line stayed low, which is band 0 at code 0 (1.09 ns at typ). A ``signoff sim`` of the
loop bench in a clone under ``/tmp/tmp.zQEFUdEa8F`` showed the same 1,092 ps and the log
line with the lowercased path.

The loop bench now copies ``loop_cosim.vvp`` into each run folder and names it there in
lower case. ``cauvet.spice.failed_lines`` voids a run on either d_cosim message, the loop
bench fails unless the logic prints its start line with the run's presets, and a loop
deck whose period lies more than five fine steps off the bare DCO's stops the bench. A
``signoff sim`` in a clone under ``/tmp/CiDqGqp7`` (upper case in the name) then measured
1,998.25 ps at typ.
