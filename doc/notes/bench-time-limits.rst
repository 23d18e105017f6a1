Time limits of the trim flow in a loaded run
============================================

Failure
-------

A clean-clone CI run of the design with the W 2 um L 0.5 um tail stopped with exit 1 after
81 minutes: trim_routed, trim_slack_slow and trim_slack_fast gave no value, because
benches/trim_flow.py stopped the OpenROAD flow when its `make` ran over 900 s. The spec part
took 4037 s in that run, with six jobs, while the macro bench's restarts still fixed their held
nodes by `.ic` (doc/notes/wake-up-restart.rst).

Cause
-----

The bench carried time limits of its own, 900 s for the flow and 600 s for each corner's
timing, and benches/trim_logic.py one of 600 s for each simulation. They were set from runs of
the flow alone, about 9 minutes, and lay under the sign-off's own time for the bench (25
minutes). On a loaded or slower machine the flow runs longer, and the bench's limit failed the
run although nothing hung.

Fix
---

The two benches have no time limits of their own; the sign-off's time for each bench stops a
run that hangs. The trim flow's time is 40 minutes, above its 17.8 minutes in the loaded
clean-clone run of commit 62ba70e, and hold_leakage's is 6 minutes, above the 2.5 minutes of
its slowest settling at ss_cold in a loaded run. In the clean-clone run of commit 68a55a2 the
flow took 9.7 minutes.
