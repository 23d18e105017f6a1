Supply current below the simulator's resolution at the cold corners
===================================================================

Failure
-------

At ss_cold and sf_cold the settled I(vdda) of the whole macro in hold turns negative at the
lowest codes, about -1.1 to -1.2 pA in total (ss_cold from code 8 down, sf_cold at codes 4 and
below), although every cell holds its state and VG has settled. A run with vntol 1e-12 gave the
same figure to four digits, and reltol 1e-6 failed with 'timestep too small'.

Cause
-----

Not found. The physical hold leakage there is femtoamps per bit, so a picoamp from any path
between the supplies, or from the models' junction and gate terms at -40 C, dominates the
figure.

Fix
---

None. The trim sweep judges retention only, so the codes are not affected. The hold leakage
figures at those corners (ratio and trimmed current) are printed as measured and must not be
read as physical where the current is near or below a picoamp in total.
