Negative supply current at the cold corners
===========================================

Failure
-------

At ss_cold and sf_cold the settled I(vdda) of the array in hold read negative at the lowest
codes, about -1.1 to -1.2 pA in total (ss_cold from code 8 down, sf_cold at codes 4 and below),
although every cell held its state and VG had settled. hold_leakage printed -1.1 pA at ss_cold
as its figure, a leakage ratio of -90. A run with vntol 1e-12 gave the same figure to four
digits, and reltol 1e-6 failed with 'timestep too small'.

Cause
-----

The figure was the branch current of the supply source, and that branch current was wrong,
not the circuit. At sf_cold and code 5 every device's own current was printed at the end of
hold (its drain, source, bulk and gate currents) and summed by path:

- the off pull-up channels feed 4.34 pA into the lvt pull-downs, and the n-well GIDL adds
  0.13 pA; the 16 tails sink 4.48 pA;
- the sense stages draw 0.004 pA and the write drivers 0.018 pA;
- the real junction currents are about 1e-24 A, and the models' gate tunnelling is off.

So the devices draw +4.5 pA from vdda in total (+0.0176 pA per bit). The source's branch
current instead stayed at +2.28 pA from 21 s to 99.7 s and fell to -1.08 pA at the shortened
last step that ngspice takes to land on the stop time. It followed the time step (a maximum
step of 1 s gave 1.13 pA) and moved with gmin, while the sum of the device currents did not.
With a 1 kohm resistor in series with the supply, the resistor's current agreed with the
device sum (4.513 pA).

Fix
---

hold_leakage now takes the supply current at the operating point of the settled state, not in
the settling transient. After the 100 s Gear transient a second run solves the operating
point with every row's VG held at its settled value by `.ic` and every cell's Q, QB and A
guessed by `.nodeset`, and reads I(vdda) there, where no integration formula enters. At tt
that gave 77.4 pA in total at code 4 and 4735 pA at code 15, against 80.6 pA and 4735 pA from
the transient's branch current, which is trusted at the warm corners; at sf_cold and code 5 it
gave +2.64 pA where the transient read -1.08 pA (scratch runs of the hold_leakage decks, on
the schematic periphery with the extracted bit cell). hold_leakage prints every source's
current at that operating point (vdda, vdd and the sum of the driven pins) and their sum, and
it fails when the trimmed current is not above the gmin floor, so a negative or unresolved
current can no longer become a figure.

At ss_cold the operating point does not converge directly at gmin 1e-17, and gmin stepping
lands in another state of the array (128 cells lost, 1.3 uA drawn), also with itl1 500 and
pivrel 0.1. hold_leakage fails there rather than print that current, so leakage_ratio and
hold_gmin have no figure at ss_cold and stay pending with the bound that the other corners
give. The ungated current there (code 15) converges and reads 0.148 pA per bit.

Two other ways were tried and dropped:

1. A probe resistor in series with vdda, its current the figure. At -40 C every value from
   1 kohm to 10 Mohm made the hold transient run ten to a hundred times slower than with the
   source on vdda (1 s of hold at ss_cold and code 6 took minutes instead of 5.5 s), and
   100 ohms stopped with 'timestep too small' at ss_cold. With vdda a free node, every Newton
   iteration moves it slightly, and the devices on it must then meet abstol 1e-18 again.
2. Holding Q, QB and A by `.ic` as well as VG in the operating point. The supply current then
   read -0.52 pA at tt and code 4: a high node sits within nanovolts of vdda, and the ten
   digits of its printed value move an on pull-up's current by more than a cell's leakage.
