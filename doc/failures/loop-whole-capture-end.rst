The whole run's capture margins stopped on a change in the record's last period
================================================================================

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
