Off-device shares counted the on pull-ups
=========================================

Failure
-------

With the pfet_01v8 pull-ups, hold_leakage at tt printed a pfet share of 93.8% and an nfet
share of 99.0% of the ungated leakage, 193% together, although the two shares count separate
paths.

Cause
-----

ngspice prints a pfet's vgs and vds with the sign of its type, positive where it conducts.
The share code negated them once more for a pfet, so every on pull-up, which carries the
whole leakage of its cell's high node, was counted as an off device.

Fix
---

measure/holdop.py applies one rule to both kinds, and its tests give a pfet's values with the
sign of its type. At tt the pfet share now reads 0.0008% and the nfet share 99%
(hold_leakage, schematic periphery with the extracted bit cell).
