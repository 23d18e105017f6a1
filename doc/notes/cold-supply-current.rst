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

hold_leakage now reads the supply current as the sum of the static currents of every MOS
terminal on vdda at the end of the settling transient (measure/supply.py): for each device
ngspice prints its channel current, junction currents, GIDL, GISL and impact-ionisation
current, and the currents into its drain, source and bulk follow from them (the relations
were fitted by reading the source currents around single devices of both types in both
orientations, and checked on one extracted cell at tt, where the sum matched the supply's
current to 0.02 fA in 160 fA). A static current carries no charging current of the time step,
so the sum does not follow the step or gmin. The bench still prints the source's branch
current beside it, with the other sources' currents and their sum, and it fails when the
trimmed current is not above the gmin floor.

Scratch runs of the hold_leakage decks (schematic periphery, extracted bit cell and sense
stage) gave at the end of 100 s of hold:

=========== ===== ============= ================= ===================== ==================
Corner      Code  Device sum    Branch current    Other reading         Cells lost
=========== ===== ============= ================= ===================== ==================
tt          4     79.27 pA      78.34 pA          78.89 pA (10 kohm)    0
tt          15    4735 pA
ss_cold     6     2.683 pA      -0.881 pA         2.673 pA (gmin/10)    0
ss_cold     15    39.06 pA      37.74 pA          37.9 pA (op)          0
sf_cold     5     4.5 pA        -1.08 pA          4.513 pA (1 kohm)     0
=========== ===== ============= ================= ===================== ==================

'10 kohm' and '1 kohm' are the currents of a resistor in series with the supply, 'op' the
operating point of the settled state and 'gmin/10' the device sum at gmin 1e-18. In two
later CI runs, whose netlists differ only in the order of their devices, the device sum at
ss_cold and code 6 read 2.683 pA and 2.711 pA and the branch current -0.881 pA and +2.232 pA,
so the device sum is resolved to about 1% there and the branch current not at all. The
resistor's current includes the charging current of the supply's capacitances, as the branch
current does, and lies 0.4% under the device sum at tt; a resistor of 1 Mohm lost 128 cells,
because vdda then rose too slowly behind it for the seed that writes the pattern.

Three ways were tried before and dropped:

1. The operating point of the settled state, with every row's VG held at its settled value by
   `.ic` and every cell's Q, QB and A guessed by `.nodeset`, its I(vdda) the figure. It
   converged at the warm corners (77.4 pA at tt and code 4, 2.4% under the device sum, which
   the device sum of the same run did not reproduce) but not at ss_cold at gmin 1e-17: gmin
   stepping landed in another state of the array (128 cells lost, 1.3 uA drawn), also with
   itl1 500 and pivrel 0.1, so leakage_ratio had no figure at ss_cold.
2. A probe resistor in series with vdda, its current the figure. At -40 C every value from
   1 kohm to 10 Mohm made the hold transient run ten to a hundred times slower than with the
   source on vdda (1 s of hold at ss_cold and code 6 took minutes instead of 5.5 s), and
   100 ohms stopped with 'timestep too small' at ss_cold. With vdda a free node, every Newton
   iteration moves it slightly, and the devices on it must then meet abstol 1e-18 again.
3. Holding Q, QB and A by `.ic` as well as VG in the operating point. The supply current then
   read -0.52 pA at tt and code 4: a high node sits within nanovolts of vdda, and the ten
   digits of its printed value move an on pull-up's current by more than a cell's leakage.
