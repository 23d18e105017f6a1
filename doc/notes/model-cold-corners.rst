The hold model at the cold corners
==================================

Failure
-------

The model bench compares the hold model with row 0 of the array at every code that the row
retains, and fails unless the row's lowest retaining code plus two, the trim controller's
pick against the model and benches/trim_codes.csv agree. At tt, ff_hot and fs_hot it passed.
At ss_cold and sf_cold the model put the retention edge below code 0, so the controller kept
code 2, and the row did not confirm it. With the taps of that time (code 1 at 6/200 and
code 2 at 19/200 of vdd):

- at sf_cold the row retained down to code 2 and lost 8 cells at code 1, where its VG rose
  past 1.5 V within 10 s, while the model settled VG at 1.21 V and lost a cell only above
  1.265 V;
- at ss_cold the row was resolved down to code 2, where it drew 37.5% less than the model,
  and at code 1 its VG ended at 2.06 V, above the supply, which is no physical state.

At every higher code the two agreed within 8.3% at sf_cold and 6.6% at ss_cold.

Cause
-----

At -40 C the hold current of the low codes is a femtoamp or less a cell, and four effects of
the simulator reach that size.

1. BSIM4 adds gmin times the junction voltage to every junction current, and ngspice reports
   it in ibd and ibs. The model's block runs are DC sweeps at gmin 1e-17, where the junctions
   at VG's level (VG's own diffusions, the low storage node and node A) sink about 1e-16 A a
   cell. A cell's own current into VG at ss_cold is 4.96e-17 A at VG 0.7 V, 1.46e-17 A at
   0.9 V and 4.6e-18 A at 1.2 V, so the model's VG settled far too low.
2. The block runs took their net currents from the sources' branch currents. These carry
   rounding of about 1e-17 A, from the large conductances of the devices' series resistances,
   and after source stepping ngspice leaves gmin on the diagonal of every node, which added
   about 2.5e-16 A to a cell's VG current at gmin 1e-17.
3. The row summed the static currents of the devices on vdda. These include the on pull-ups,
   whose currents on paper carry the convergence error across them, and they left the cells'
   bitline currents in the periphery's share, which is divided by 256 instead of 16. At every
   code of sf_cold from 4 up this put the row 8.3% below the model.
4. At the lowest code the row's transient at ngspice's own reltol (1e-3) leaves VG tens of
   millivolts from its balance. At sf_cold and code 0 it ends at 0.906 V, and at reltol 1e-4
   at 0.854 V.

Attempts
--------

1. Row at gmin 1e-17 and abstol 1e-18, 100 s of settling (the tolerances of the other hold
   benches). Only codes down to 4 at ss_cold and 3 at sf_cold were resolved: below them the
   row's current was under ten times its gmin floor, and at ss_cold and code 2 (taps of the
   time) the row at gmin 1e-17 ended at 4.1 V with 8 cells lost, at 1e-18 at 0.82 V with a
   negative current.
2. Row at gmin 1e-19 and abstol 1e-20, the drift of VG taken between the means of two quarters
   of the hold. The results above; the bench failed at both corners.
3. The model fitted at gmin 1e-18 and 1e-19, to take the gmin artefact out of its currents (or
   to extrapolate it to zero from two fits): the DC sweep of the cell failed at 198 and 201 of
   255 points at sf_cold, so the model cannot be fitted below gmin 1e-17 by DC sweeps. An
   operating point of its own at every VG failed at the same places.
4. gmin's current taken out of the model, and model and row summed the same way over the
   devices (doc/model.rst, sections 2 and 3). The taps were those of this release (code 0 at
   13/200, code 1 at 19/200 and code 2 at 26/200 of vdd). What was run:

   - A deck of one nfet_01v8 and one pfet_01v8 at ss_cold, operating points at gmin 1e-15 and
     1e-17 (build/runs/model_scratch, one_1e-15.sp and one_1e-17.sp). ibd and ibs changed by
     exactly the change of gmin times vbd and vbs, to five digits: -9.900e-16 A at vbd -1.0 V
     and -2.970e-16 A at vbs -0.3 V for the nfet, -1.208e-15 A at vbd -1.22 V for the pfet.
     The physical parts left were 3e-20 A.
   - The block runs at gmin 1e-17 and 1e-16, with gmin's current left in and taken out
     (`signoff sim benches/model_fit.toml model_gmin --corner ss_cold --out
     build/runs/model_gmin_ss_cold`, the same at sf_cold). The figures are in doc/model.rst,
     section 2: taken out, the cell currents moved by 0.35% or less up to VG 1.25 V at
     ss_cold, against up to 7.8e5% left in.
   - The model bench at ss_cold, sf_cold and tt (`signoff sim signoff/critail.toml model
     --corner ss_cold --out build/runs/model_ss_cold`, and build/runs/model_sf_cold and
     build/runs/model_tt). The model against the row of the schematic netlists, with the bit
     cell and the sense stage extracted.

   The next table gives the codes that the three answers of the bench found.

   .. list-table::
      :header-rows: 1
      :widths: 14 18 18 18 18

      * - Corner
        - Lowest retaining, row
        - Lowest retaining, model
        - Trimmed, controller
        - benches/trim_codes.csv
      * - ss_cold
        - 0
        - 0
        - 2
        - 2
      * - sf_cold
        - 0
        - 0
        - 2
        - 2
      * - tt
        - 0
        - 0
        - 2
        - 2

   The next table gives leakage per bit at the lowest codes. The row's figures at reltol 1e-4
   and gmin 1e-20 are the bench's checks of its least current.

   .. list-table::
      :header-rows: 1
      :widths: 10 6 12 12 12 12 12 14

      * - Corner
        - Code
        - Model (fA)
        - Row (fA)
        - Row, reltol 1e-4 (fA)
        - Row, gmin 1e-20 (fA)
        - Model, gmin 1e-16 (fA)
        - Error (%)
      * - sf_cold
        - 0
        - 2.751
        - 2.129
        - 2.661
        - 2.229
        - 2.752
        - not compared
      * - sf_cold
        - 1
        - 13.44
        - 13.15
        - 13.37
        - 13.17
        - 13.44
        - 2.17
      * - sf_cold
        - 2
        - 86.42
        - 86.26
        - not run
        - not run
        - 86.42
        - 0.19
      * - ss_cold
        - 0
        - 0.3975
        - 0.3200
        - 0.2407
        - 0.3398
        - 0.3975
        - not compared
      * - ss_cold
        - 1
        - 2.042
        - 1.960
        - stopped early
        - 1.789
        - 2.042
        - not compared
      * - ss_cold
        - 2
        - 13.63
        - 13.58
        - 13.51
        - 13.70
        - 13.63
        - 0.35

   At every code from 3 up the model and the row agree within 0.19% at ss_cold and 0.01% at
   sf_cold. The bench met model_agreement at all three: 0.35% at ss_cold (code 2), 2.17% at
   sf_cold (code 1) and 0.068% at tt.

The whole array at ss_cold, entered at 0.025 vdd with gmin 1e-17, held every cell with VG at
0.604 V against the model's 0.605 V of that time; its current was 1.16 times its gmin floor,
so it gives no current to compare with.

Where this leaves the design
----------------------------

The model's currents and edge at the cold corners are now physical. Its block currents do not
move with gmin, and against the row it agrees within 0.4% wherever the row's current is well
above the simulator's tolerances. The lowest code at both cold corners is within them. At
sf_cold and code 0 the row's current spreads by 25% between reltol 1e-3 and 1e-4, and the
tighter run agrees with the model within 3.3% (VG 0.847 V against 0.846 V). At ss_cold and
code 0 it spreads from 0.24 fA to 0.34 fA a bit between reltol 1e-4 and gmin 1e-20, with VG
still falling at the end of the tighter run, while the model gives 0.40 fA. At ss_cold and
code 1 the run at reltol 1e-4 stopped in the power-up with a time step too small, so that code
is not compared either, although its row figure lies 4.0% from the model's. These spreads are
the uncertainty of those figures, and the bench counts such a code as keeping its data without
comparing its current. The bench first found these codes by settling the least current again
at reltol / 10 in every run, which took 6 of its 11 minutes at ss_cold. That check now runs
outside CI (model_tolerances in benches/model_fit.toml), and the bench compares a row current
at -40 C only from 5 fA a bit up: the currents of about 2 fA a bit moved by a quarter with
reltol, the next ones up (13 fA) by under 2%. It then made the same comparisons in 5.7 minutes
at ss_cold and 2.4 at sf_cold (build/runs/model2_ss_cold, build/runs/model2_sf_cold).

The check outside CI (`signoff sim benches/model_fit.toml model_tolerances --corner C --out
build/runs/model_tolerances_C`) gave these changes of the row's current per bit at codes 0
to 3. At ss_cold the runs of codes 1 and 3 at reltol / 10 stopped in the power-up with a time
step too small, so that run of the check failed, as it must.

======== ==== ============= =============== ================
Corner   Code Row (fA/bit)  gmin / 10 (%)   reltol / 10 (%)
======== ==== ============= =============== ================
ss_cold  0    0.320         6.2             24.8
ss_cold  1    1.96          8.7             stopped
ss_cold  2    13.6          0.85            0.54
ss_cold  3    51.5          0.080           stopped
sf_cold  0    2.13          4.7             25.0
sf_cold  1    13.2          0.10            1.7
sf_cold  2    86.3          0.021           0.079
sf_cold  3    318           0.0011          0.027
======== ==== ============= =============== ================

Both cold corners retain at every code in the row, as the model says, and a trim at -40 C
keeps code 2. The row confirms the model's lowest retaining code at ss_cold, sf_cold and tt,
and the trimmed code agrees with benches/trim_codes.csv at all three. Near vg_lost a cell's DC
state still follows gmin (doc/model.rst, section 2), so the model's vg_lost at -40 C carries
an uncertainty of about 80 mV at ss_cold. The rows' VG at the lowest code stays 0.9 V
(ss_cold) and 0.35 V (sf_cold) below it.

The trim window from the physical model (`make window`, doc/window.csv) puts the retention
edge at -40 C at 8.8 mV of HS for tt, 67.2 mV for ff, 38.2 mV for sf and at 0 for ss and fs,
where the tail carries the row with HS at 0. Before, every process read 0 there. All of them
lie below code 0 (0.065 vdd, 105 mV to 129 mV).

In the first clean-clone CI run with the physical model the planted wiring fault left VG at
sf_cold and code 0 still rising by 6.2 mV late in hold, with no cell lost. The bench then
stopped as if the row's edge were not found, so the fault gave no figure at that corner and
the sign-off did not count it as caught. A code whose cells all keep their data through the
100 s of hold, 75 times the trim's own 1.34 s, now counts as retaining whatever VG does
later, because the trim would pass it; its current is then not compared. Run again on the
patched copy, the bench gave 718.1% at sf_cold with the trimmed codes in agreement.
