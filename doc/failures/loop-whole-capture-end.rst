The loop bench's margins stopped on a change in the record's last period
========================================================================

``make loop-whole`` on commit 65e4b4e at typ and fast finished its 46 transistor cycles and
printed its lock figures, then stopped with ``no clock rise on both sides of the change at
4.834e-07 s``. The record ends at 484.1 ns, and the logic moved its lines once more after
the retiming's last capture rise in it, so that change had no capture to be judged against.
``cauvet.measure.capture_margins`` treated the missing rise as an error.

The bench now passes the record's last capture rise as the end of the judged changes and
prints the changes after it as ``capture_changes_after_record``. A change before that rise
without a rise on each side still stops the bench. Both runs were measured again from their
folders with ``--analyse FOLDER --whole`` on commit d6a1d42: 81 and 87 changes judged, one
after the record in each.

The stage margins had the same fault. In the ``.ci/run`` of commit aff755e the loop bench's
ten-cycle runs at slow and fast ended their records less than a period after a change of
fine2's lines, and ``cauvet.measure.stage_margin`` stopped with ``no node edge on both
sides of the change``, so the bench printed no verdict there. The bench now ends the judged
changes of each stage at the last edge that every node of the stage has made in the record
(``cauvet.measure.last_edge``) and prints the changes after it as
``fine1_line_changes_after_record`` and ``fine2_line_changes_after_record``. Measured again
from that run's folders with ``--analyse FOLDER`` on commit 69410ed, both corners lock, with
one fine2 change after the record each and fine2 margins of 162.5 and 87.8 ps.
