Ungated junction leakage at fs_hot
==================================

Failure
-------

The first cell had nfet_01v8 pull-downs of W 1 um and a read stack of W 1 um.
A DC sweep of one row at every code (16 cells in a checkerboard, the tail, bitlines at vdda)
gave a leakage ratio of 1.1 at fs_hot, against the 3 that the specification requires.
At tt the same cell gave 62 and at ff_hot 6.7.

Cause
-----

At fs_hot the nfet_01v8 channel leaks only about 4 pA/um, while every n+ junction of the cell
leaks about 3 pA per terminal of W 1 um (mostly sidewall), whatever its reverse bias beyond a
few kT/q.
The tail gates the channel currents but not the junctions, which sit on the high storage node,
on the bitlines and on VG itself.
The PMOS share that the plan budgets is negligible here: the long pfet_01v8_hvt pull-ups leak
femtoamps, mostly by GIDL.

Fix
---

M1, M2 and M8 became nfet_01v8_lvt of W 3 um in two fingers that share the drain, and M9 an
nfet_01v8_lvt of W 0.42 um.
Their channel leakage, which the tail gates, now outweighs the junction floor, and the shared
drain halves the junction on the high node.
The row sweep then gave a ratio of 7.9 at fs_hot and 50 to 200 at the other corners, with
about 13 nA per bit ungated and 0.17 nA per bit trimmed at ff_hot.
These figures come from scratch DC sweeps of one row on the schematic, not from the
hold_leakage bench, whose figures are in the README.
