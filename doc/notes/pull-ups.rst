Pull-ups of the bit cell
========================

Failure
-------

With the plan's long pfet_01v8_hvt pull-ups, the hold SNM of the mismatch runs of the
butterfly bench followed the supply left across the cells: about 210 mV at 1.1 V, 100 mV at
0.8 V, 85 mV at 0.6 V and 30 mV at 0.5 V for a stored 1, so the trimmed code missed 100 mV
at mean minus 3 sigma at tt, ff_hot and sf_cold (design review, finding 18).

Cause
-----

In hold the cell runs at 0.5 to 1 V across it. There an hvt pull-up of minimum width is
barely above its threshold and restores the high node far more weakly than the wide lvt
pull-down of the other side pulls it, so the butterfly's lobes close long before the supply
does.

Fix
---

M3 and M4 are pfet_01v8 of W 0.42 um and L 0.5 um. The ordinary threshold restores the high
node at half a volt across the cell, and the length keeps the pull-ups' off leakage, which
the tail cannot gate, small: in the schematic runs of the cell at fs_hot, L 0.5 um gave under
0.5% of the cell leakage against 7% at L 0.35 um, within the 10% that the critail
architecture (section 2) allows for leakage the tail cannot gate. The hold SNM against the
supply across the cells and the leakage ratio at each corner are in doc/holdbias.rst and the
README.
