Hold SNM at the trimmed code
============================

Failure
-------

The butterfly bench at tt, at the trimmed code 4 and without mismatch, gave an SNM of 85 mV
for a stored 1 and 29.4 mV for a stored 0, against the 100 mV at mean minus 3 sigma that the
specification requires (and the 120 mV that the plan budgets). VG in hold is 1.18 V there, so
the cell keeps its data across 0.62 V.

Cause
-----

The trim keeps the lowest retaining code plus two, and at tt the lowest retaining code leaves
only a few hundred mV across the cells. Two codes of 25 mV each lower VG by several times 50 mV,
which is still not enough supply for 100 mV of SNM once the row's feedback is counted: as the pushed cell's
QB rises, its read foot M8 turns on and draws current from A into the shared VG, which weakens
the whole row, so a stored 0 (QB low) gives way first.

Fix
---

None yet. The trim rule is the specification's, so the SNM must come from the cell or the
ladder: a cell whose retention edge lies lower, a stronger M7 keeper so that M8's current does
not reach VG, or larger steps of the ladder near the edge. Each is a change of the cell or the
generator that needs the sweep, the leakage ratio and the SNM run again, and none was tried in
this release. The row stays pending with its figure.
