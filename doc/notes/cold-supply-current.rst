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

Each supply of the hold benches feeds the array through a probe resistor, and the figure is
the resistor's current, formed in the deck as a node of one volt per ampere
(benches/holdarray.py). The resistor is 100 kohm at -40 C, where the array draws picoamps and
100 ohms stalled the time step at ss_cold, and 100 ohms elsewhere; vdd keeps 100 ohms wherever
the hold-bias generator draws its 1.5 uA from it. At -40 C the seed that holds the written
state lasts 10 us, until vdda has come up through its probe. hold_leakage prints every
source's current (vdda, vdd and the sum of the driven pins) and their sum, and it fails when
the trimmed current is not above the gmin floor, so a negative or unresolved current can no
longer become a figure.
