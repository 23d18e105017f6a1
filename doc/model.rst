==================
critail hold model
==================

1 Equations
===========

In hold every row settles on its own. Its virtual ground VG rises until what the cells send
into it is carried away again::

    n1 I1(VG) + n0 I0(VG) = I_MG(HS, VG) + I_jVG(VG)

I1 and I0 are the channel currents that a cell storing 1 or storing 0 sends into VG, n1 and
n0 the row's cells in each state (8 and 8 for the checkerboard), I_MG the tail's channel
current and I_jVG the leakage of the row's VG diffusions to the substrate (the cells' and the
tail's drain), which sinks current beside the tail. VG settles at the first root of the
balance on its way up from 0, below the VG at which a cell of either state stops being
bistable, vg_lost. A cell close to its loss draws crossover current, so the balance can turn
positive again just below vg_lost. When there is no root below vg_lost, the row passes it and
loses its data, and the code does not retain.

Before the balance VG charges the row's capacitance C(VG) with the difference, so the time
after hold entry at which VG reaches v is::

    t(v) = integral from 0 to v of C(u) / (I_in(u) - I_out(u)) du

The settling time is t at 95% of the settled VG, three time constants of a first-order
approach, and the time to lose the data at a failing code is t(vg_lost). The supply current
per bit is what the row's cells draw from vdda and the bitlines at the settled VG, over 16,
plus what one column's bitline periphery draws on its own, over 16. The hold SNM of a code is
the static SNM of one cell with the row's settled VG across it.

The model is model/hold.py. Its answers against code are the settled VG, the leakage per bit,
the settling time, the SNM and whether the code retains after a given hold time; the lowest
retaining code and the trimmed code follow the trim's rule.

2 Parameters
============

Every parameter comes from block runs at the corner that the sign-off command runs, through
its header and netlist (model/blocks.py). The bit cell and the sense stage are their
extractions. The runs are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 14 52 34

   * - Run
     - What is run
     - What the model takes
   * - generator
     - critail_holdbias at every code with HOLD high, DC
     - HS of each code
   * - tail
     - critail_tail with VG swept from 0 to vdda at the HS of every code, DC
     - I_MG and the tail's part of I_jVG
   * - cells
     - one cell storing 1 and one storing 0, bitlines at vdda, wordlines at 0, VG swept from 0 to vdda, DC
     - I1, I0, the cells' part of I_jVG, the supply current and vg_lost
   * - periphery
     - critail_wdrv and critail_sense of one column in hold, DC
     - the periphery's own current
   * - capacitance
     - both cells and the tail at 8 values of VG, AC at 1 kHz
     - C(VG)
   * - SNM
     - one cell in each state with VG held, Seevinck's series noise ramped over 300 s, at 6 cell supplies
     - the static SNM against the cell supply

The DC runs use gmin 1e-17 and abstol 1e-18, as the array's hold benches do. BSIM4 adds
gmin times the junction voltage to every junction current that ngspice reports (ibd and ibs),
which at -40 C is as large as a cell's own current, so the fit takes gmin's share out of every
junction with the junction voltages that the devices report (vbs and vds). Operating points
of one nfet_01v8 and one pfet_01v8 at two gmins showed that ibd and ibs change by exactly the
change of gmin times vbd and vbs (doc/notes/model-cold-corners.rst). The block currents
are sums over the devices. Each inner node of a cell is grouped with the rail that it sits
nearer to, the low storage node and node A with VG and the high storage node with vdda, and a
rail's current is what the devices draw across the edge of its group. An on device inside a
group then drops out, together with the convergence error across it, and gmin's share of an
inner node's junctions goes to the rail that holds the node, as it would without gmin. The
periphery's current is summed the same way over vdda and the bitlines. The sources' branch
currents only check these sums where they exceed 1000 times gmin, because they carry rounding
of about 1e-17 A from the devices' series resistances and, after source stepping, the gmin
that ngspice leaves on the diagonal of every node.

The cell sweep runs in segments of 0.1 V without gmin stepping, and the nodesets of each
segment follow its starting VG, so that its first point converges without source stepping
(doc/notes/cell-sweep.rst). A point whose device sums miss a resolved branch current is no DC
solution and is dropped like the other failed points. The capacitance run keeps ngspice's own
gmin.

The correction was checked by fitting the cells, the tail and the periphery at gmin 1e-17 and
1e-16 (`signoff sim benches/model_fit.toml model_gmin --corner ss_cold --out
build/runs/model_gmin_ss_cold`, the same at sf_cold), with the bit cell and the sense stage
extracted and the write driver from its schematic. The next table gives the largest change
between the two gmins over VG from 0.1 V to 0.1 V below the lower of the two fits' vg_lost.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Block current
     - ss_cold, gmin left in (%)
     - ss_cold, taken out (%)
     - sf_cold, gmin left in (%)
     - sf_cold, taken out (%)
   * - cell, into VG
     - 7.8e5
     - 21.2
     - 91.4
     - 0.13
   * - cell, VG's junctions
     - 899
     - 1.2e-5
     - 898
     - 9.7e-6
   * - cell, supply
     - 871
     - 19.9
     - 113
     - 0.13
   * - tail, junction at VG
     - 895
     - 7.4e-6
     - 895
     - 7.1e-6
   * - periphery, supply
     - 892
     - 29.2
     - 106
     - 7.2

With gmin taken out the cell currents agree within 5% up to VG 1.315 V at ss_cold and over
the whole range checked at sf_cold (up to 1.155 V). The worst changes at ss_cold lie between
1.315 V and 1.33 V. The periphery's current at -40 C is 3e-19 A a column at ss_cold and
2.6e-16 A at sf_cold, and what still moves with gmin there is the floating node inside the
bitline pull-down stack of the write driver. The tail's channel current comes from the device
with both terminals on sources and does not move at all.

Near vg_lost a cell's DC state itself follows gmin, because the currents that hold its nodes
are then no larger than gmin's, so vg_lost moves with gmin: 1.51 V at gmin 1e-17 and 1.43 V
at 1e-16 at ss_cold, 1.27 V and 1.255 V at sf_cold.

3 Model bench
=============

The model bench (command bench `model`) fits the model and checks it against transistors at
its corner. The reference is row 0 of the array's own netlists, with all 16 columns' write
drivers and sense stages and the hold-bias generator (benches/holdarray.py, row_cut). In
hold the rows share only lines that the periphery holds at vdda, so for the checkerboard every
row draws what row 0 draws, and the array's leakage per bit is the row's cells' current over
16 plus its periphery's over 256. The row's current is summed over its devices as the block
runs sum theirs: what vdda, the bitlines and every cell's high storage node deliver, with the
cells' bitline currents counted with the cells. The row takes about a fifth of the whole
array's time; the whole array's figure at the trimmed code is hold_leakage's.

The row enters hold from the written pattern at every code from 15 down, as the trim steps,
and settles for 100 s, until the first code at which a cell is lost. At -40 C the row runs
at gmin 1e-19 and abstol 1e-20, because its currents at the low codes are femtoamps. A code
keeps its data when no cell is lost in those 100 s, 75 times the trim's own hold, and VG lies
inside the supply range. Its current counts only where it is resolved as well: VG's two means within 5 mV, and the current
ten times above the gmin floor, and at -40 C at least 5 fA a bit, because there a current of
about 2 fA a bit moved by a quarter when reltol was divided by 10 while one of 13 fA moved by
under 2% (section 5). The least resolved current is settled again at gmin / 10 (tt and the
cold corners), and when it moves by more than 10% the code keeps its data but its current is
not resolved, and the next code up is checked in the same way. The model is fitted a second time at gmin 1e-16, and the spread of
the two fits at every compared code is the model's own uncertainty (model_gmin_spread_pct).

The bench prints both figures at every code, and leakage_error_pct, the worst difference over
the codes whose current is resolved. It fails when the model loses the data at a code where
the row keeps it, when the row's edge is not resolved, and unless the row's lowest retaining
code plus two, the trim controller's pick against the model (rtl/critail_trim.sv in Icarus,
benches/trim_pick.py) and benches/trim_codes.csv agree.

Outside CI, `make window` fits the model at -40, 0, 25, 50, 75 and 105 C and at 1.62 and
1.98 V with each corner's process (benches/model_window.toml) and writes the retention edge
in HS and in code to doc/window.csv, from which the datasheet gives the trim window. The edge
is the HS at which the tail carries what the cells send into VG at vg_edge, the VG below
vg_lost where that is least. A cell close to its loss draws crossover current, so vg_edge can
lie below vg_lost, and the row settles at the first balance on its way up from 0.

4 Results
=========

The next table gives the model bench at every corner with the taps of this release (`signoff
sim signoff/critail.toml model --corner C --out build/runs/model_C` for each corner C), model
against the schematic row with the bit cell and the sense stage extracted.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 14 14 36

   * - Corner
     - Trimmed code
     - Lowest retaining, model
     - Lowest retaining, row
     - Worst error (%)
     - Result
   * - tt
     - 2
     - 0
     - 0
     - 0.068
     - met: 16 codes compared, worst at code 0
   * - ss_cold
     - 2
     - 0
     - 0
     - 0.35
     - met: 14 codes compared, worst at code 2; codes 0 and 1 keep their data, currents not resolved
   * - ff_hot
     - 3
     - 1
     - 1
     - 0.014
     - met: 15 codes compared, worst at code 7
   * - sf_cold
     - 2
     - 0
     - 0
     - 2.2
     - met: 15 codes compared, worst at code 1; code 0 keeps its data, current not resolved
   * - fs_hot
     - 2
     - 0
     - 0
     - 0.033
     - met: 16 codes compared, worst at code 5

The trimmed code is the same from the row, the controller and benches/trim_codes.csv at
every corner. The row's least compared current moved by 0.14% at tt, 0.85% at ss_cold (code 2)
and 0.10% at sf_cold (code 1) at gmin / 10, and by 0.54% (ss_cold) and 1.7% (sf_cold) at
reltol / 10. The model fitted at gmin 1e-16 differs from the one at 1e-17 by 0.009% or less
at every compared code. The runs took from 1 minute (tt) to 11 minutes (ss_cold) on one core
with the reltol check inside the bench; with the check moved outside CI and the 5 fA bound in
its place, the bench took 5.7 minutes at ss_cold and 2.4 at sf_cold (build/runs/model2_ss_cold
and model2_sf_cold), with the same comparisons and figures.
Before gmin's current was taken out and the row's current summed like the blocks', the worst
errors were 4.6% (tt), 4.8% (ff_hot), 15.3% (fs_hot) and 8.3% at every warm code of sf_cold
(doc/notes/model-cold-corners.rst).

5 Limits
========

At the cold corners the lowest codes carry a femtoamp or less a cell, where the row's
transient meets the simulator's tolerances. At sf_cold and code 0 the row draws 2.13 fA a bit
at reltol 1e-3 and 2.66 fA at 1e-4, against the model's 2.75 fA; at ss_cold and code 0 it
draws 0.24 fA to 0.34 fA against the model's 0.40 fA, and the run at reltol 1e-4 at code 1
does not finish its power-up. These spreads are the uncertainty of those figures
(doc/notes/model-cold-corners.rst), and the bench does not compare a current under 5 fA a bit
at -40 C. The spreads come from the bench benches/model_fit.toml model_tolerances (`signoff
sim benches/model_fit.toml model_tolerances --corner ss_cold`), which settles the row at codes
0 to 3 at gmin / 10 and at reltol / 10, outside CI. Near vg_lost a cell's
DC state follows gmin (section 2), so the model's vg_lost at -40 C is known to about 80 mV.

The model's SNM is that of one cell with VG held. In the live row VG rises while a pushed cell
crosses over, so the butterfly bench's SNM is lower: at sf_cold and code 2 the static figure
is 306 mV and the live row's nominal one 155 mV. The model's SNM serves to place the taps
roughly; hold_snm is the butterfly bench's.
