Wake-up after hold at sf_cold
=============================

Failure
-------

At sf_cold the macro bench's wake-up run (hold, wake, read every row) stops with 'timestep
too small' at the first edges after hold, so readback has no figure there. The Gear settling
runs of the same bench hold every cell: all 512 storage nodes of the checkerboard are right
after 100 s in hold at code 5.

Attempts
--------

Two runs were made at sf_cold, each on the schematic:

1. Trapezoidal integration through 100 s of hold, with breakpoints a decade apart before the
   first edge (the form that passes at tt, ss_cold, ff_hot and fs_hot): 'timestep too small'
   at 100 s.
2. The same with a settling time of 1 ms instead of 100 s: 'timestep too small' at 1.001 ms,
   so the long steps are not the cause.

Gear integration into the wake-up edges was tried at tt only, where it failed the same way.

Cause
-----

Not found. The runs use gmin 1e-17 and abstol 1e-18, which every hold run must; at the
default tolerances the same edges converge in the access runs at every corner.

Fix
---

None yet. readback stays pending at sf_cold with the reason above.
