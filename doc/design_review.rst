===========================
critail design review table
===========================

1 Findings
==========

The plan's review worked concrete cases through the architecture by hand, and a second
review of the plan added three cases. The table below gives each failing case in the
project's terms, its severity, the fix now in the design, and what covers it today. A case
marked as not covered stays on the pending list until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An opened inverter swept through its trip point draws far more than the starved tail
       can sink, so VG moves under an open-loop butterfly and its SNM reads near 0.
     - serious
     - Seevinck's series noise sources in both gate paths of one cell of a live row, ramped
       from each stored state. A DC sweep of them was replaced by a slow transient ramp,
       because at gmin 1e-17 most of its points needed gmin stepping, which drops the state.
     - butterfly bench (hold_snm, 30 samples at every corner); SNM extraction tests in
       tests/test_measure.py.
   * - 2
     - gmin across every junction sets the cold hold figures: at 1e-12 S the artefact
       exceeds the physical row current, every code retains and the ratio reads 1.
     - serious
     - Hold runs use gmin 1e-17 and abstol 1e-18, print the floor gmin times the sum of
       junction voltages and the change at gmin/10, and fail on ngspice's transient
       operating point.
     - hold_leakage (row hold_gmin, at most 5% at tt and ss_cold), which also fails a
       trimmed current that is not above its gmin floor.
   * - 3
     - A PMOS share of a third of the ungated leakage caps the leakage ratio near 1.
     - serious
     - The long pfet_01v8_hvt pull-ups leak femtoamps in this PDK, so the PMOS share is
       small; the floor that limited the ratio at fs_hot was n+ junction leakage instead.
       Wide nfet_01v8_lvt pull-downs and read foot with shared drains make the gated share
       dominate (doc/notes/junction-floor.rst).
     - hold_leakage at every corner (leakage_ratio), which prints pmos_share_pct and
       nmos_share_pct.
   * - 4
     - The retention edge moves about 1.1 mV/K, so a code trimmed cool loses data when the
       die warms in hold; a code trimmed at 1.98 V gives less at 1.62 V.
     - serious
     - The datasheet must state the trim's temperature and supply window and the rule to
       trim again.
     - The model bench prints the retention edge in HS and in code at -40, 0, 25, 50, 75 and
       105 C and at 1.62 and 1.98 V for each corner's process; the datasheet's trim window
       (section 4.3) is taken from them, with the crossing runs of doc/crossings.rst as
       checks. The supply crossing stays listed (crossing_trim_supply).
   * - 5
     - VG settles in about a second at ss_cold, so a short hold per code reads back at every
       code and the search keeps a code that later loses data.
     - serious
     - The model carries C_VG and VG(t); the hold per code is a parameter of three time
       constants at the coldest trimmed corner. The transistor benches let VG settle for
       100 s before the state is taken and fail if VG still moves.
     - Settling check in the macro, hold_leakage, butterfly and model benches. The trim
       bench (trim_logic) has a case whose hold is too short for its model to settle, which
       must give a code that its check flags as wrong. The controller's HOLD_CYCLES (2^26,
       1.34 s) was set from the model's times to lose the data at tt and ff_hot, not at the
       coldest corner, where a failing code loses it only after 10 to 30 s (finding 28). The
       design no longer needs a cold loss to show: no code of the ladder fails at -40 C, and
       the window codes come from the controller with that hold against the model's times.
   * - 6
     - A model of 16 identical cells is 33% off near the trimmed code, because a
       checkerboard row has cells with two off pfets and cells with one.
     - serious
     - Both stored states and the tail-bypassing current fitted and summed per row.
     - The model (model/hold.py) sums the row's cells by state; the model bench compares it
       with row 0 of the array at every retaining code at every corner. With M7 gated by RWL
       the two states now draw within a percent of each other.
   * - 7
     - With WBL = din a 1 is stored with QB low and reads back as 0.
     - moderate
     - WBLB = din and WBL its inverse, a non-inverting output latch, stored bit = QB.
     - cell bench, row cell_write_read (one cell of each polarity written and read at tt).
   * - 8
     - A latch opened by clk alone reopens in a following write cycle and loses the read; a
       delayed-clock precharge overlaps the rising RWL.
     - moderate
     - Latch open only while clk is low in a read; precharge is the pulse
       NAND(clk, delayed clk), forced on in hold.
     - macro bench (a read after every write, write_read_errors) and column_read driven by
       critail_ctrl.
   * - 9
     - Data changing just after the rising edge reverses the write bitlines under the old
       WWL, or both bitlines go high under a live WWL.
     - moderate
     - Write drivers act only in the low half and hold both bitlines at vdda otherwise; the
       cell survives a dummy read.
     - cell bench, row dummy_read at every corner; back-to-back writes of opposite data to
       adjacent rows in the macro bench.
   * - 10
     - A lowest retaining code of 13 or 14 gives 15 and no gating; a down-counter wraps from
       0 to 15; an unsettled VG gives fail, fail, retain.
     - moderate
     - Stop at the first failing code, cap at 15 with a status output, never wrap.
     - trim_logic: cocotb cases for a lowest retaining code of 0, 12, 13, 14 and none, a
       non-monotonic model, a repeated trim and the five corners' models; the off-by-one
       fault (tests/faults/trim_off_by_one.patch) is caught by trim_bench.
   * - 11
     - The generator draws about 1000 times the ungated array, worst at res low, -40 C and
       1.98 V, a crossing that no corner covers.
     - moderate
     - Budget of 1.6 uA at that crossing; the datasheet gives the macro's total hold current
       beside the per-bit figure.
     - holdbias bench at every corner (bias_current); the crossing was run once outside CI
       (doc/holdbias.rst).
   * - 12
     - Sixteen read stacks on one tail leave no window between VG in access and the code-0
       bound of the tail.
     - moderate
     - The tail is sized from hold (nfet_01v8, W 2 um, L 0.5 um), with VG in access
       budgeted at 0.6 V at ss_cold.
     - column_read prints vg_access_v with all 16 columns discharging.
   * - 13
     - 230 cycles at a 0.1 ns step is 12 to 29 minutes a corner for the macro bench.
     - moderate
     - Clock stopped in hold, explicit steps, KLU, and a settled hold with long steps.
     - Run times in section 3 of the README.
   * - 14
     - An SNM of 160 mV with sigma 20 mV sits exactly on 100 mV at mean minus 3 sigma.
     - moderate
     - Budget of 120 mV at mean minus 3 sigma.
     - butterfly at every corner.
   * - 15
     - Nothing ties the code of the transistor runs to the code that the search on silicon
       keeps; a code one step too high hides an SNM shortfall.
     - serious
     - Today the codes come from the transistor sweep of the array itself, written by its
       generator. The model bench must find the lowest retaining code by a transistor sweep
       at each corner and fail unless that code plus two, the controller's pick and the
       committed code agree.
     - benches/trim_codes.csv is written by `make trim-codes` from the controller's pick
       against the model; the model bench fails unless the row's lowest retaining code plus
       two, the controller's pick and the table agree. It does at tt, ff_hot and fs_hot; at
       ss_cold and sf_cold the row does not confirm the model's edge
       (doc/notes/model-cold-corners.rst, pending).
   * - 16
     - A trim outside the temperature window writes its pattern over the user's data, and
       entering hold without it loses the data.
     - serious
     - A trim overwrites the array. A hold that may leave the window must use code 15 until
       the data has been read out, the trim repeated and the data written back.
     - The datasheet (section 4.3) states the rule; the controller writes its pattern over
       the array by design, which the cocotb bench's behavioural macro checks.
   * - 17
     - At the cold corners a read in the cycle after a write may see QB only partly risen,
       because M4 is long and the macro bench's DC hold entry completed every write.
     - moderate
     - The macro bench reads every row of the first pattern in the cycle directly after its
       write, before hold, and counts those bits in macro.bit_errors.
     - macro bench at every corner (write_read_errors within bit_errors).

2 Findings on the first cut
===========================

The first cut was reviewed by reading its netlists and benches, by rerunning its benches at
single corners with their waveforms, by a clean-clone CI run and by macro runs on data
patterns that its own benches did not use. Its findings continue the numbering at 18.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Hold SNM follows the supply left across the cells (about 210 mV at 1.1 V, 100 mV at
       0.8 V, 30 mV at 0.5 V for a stored 1), and with steps of vdd/72 the lowest retaining
       code plus two left 0.47 to 0.87 V at tt, ff_hot and sf_cold.
     - serious
     - A ladder of 200 units whose taps were placed from VG, supply current and SNM measured
       against a continuous HS at every corner (doc/holdbias.rst, doc/curves), and the
       trim codes swept again with it.
     - butterfly at every corner (hold_snm, 30 samples); `make curves` with its results in
       doc/curves; `make trim-codes` (benches/trim_codes.csv).
   * - 19
     - M7 as a pfet gated by QB held node A at vdda in every cell storing 0, so M8 leaked
       into VG across the full supply.
     - moderate
     - M7 is an nfet_01v8 from vdda to A gated by RWL, of minimum width; the pull-ups are
       pfet_01v8 of L 0.5 um (doc/notes/pull-ups.rst).
     - hold_leakage and butterfly at every corner; column_read's read_zero_margin row (a
       stored 0 read beside 15 discharging columns).
   * - 20
     - The trapezoidal wake-up after 100 s of hold at gmin 1e-17 stopped with 'timestep too
       small' at sf_cold, and at tt and ff_hot on other data patterns.
     - serious
     - The wake-up restarts from the settled hold state at ordinary tolerances, with every
       cell's Q, QB and A and every VG clamped, and fails unless the operating point keeps
       each held node within 1 mV (doc/notes/wake-up-restart.rst).
     - macro at every corner (readback, with restart_error_mv and hold_drift_mv printed),
       and at tt on a second data pattern outside CI (benches/macro_pattern.toml).
   * - 21
     - hold_leakage at ss_cold reported I(vdda) = -1.1 pA as its figure.
     - serious
     - The branch current of the supply source in the settling transient was wrong at the
       cold corners, while the devices' own currents summed to a positive figure.
       hold_leakage now sums the static currents of every MOS terminal on vdda at the end
       of the settling, which carry no charging current of the time step, prints the
       branch current and the other sources beside it, and fails when the current is not
       above the gmin floor (doc/notes/cold-supply-current.rst). The operating point of the
       settled state, used before, did not converge at ss_cold.
     - hold_leakage at every corner, which prints every source's current and their sum,
       and hold_gmin at tt and ss_cold.
   * - 22
     - Every leaf schematic was a grid of unwired devices joined by labels, typed out by a
       general schematic writer.
     - moderate
     - Every leaf cell is drawn with wires in the usual arrangement and edited directly,
       and the general writer and its generators are gone. The hold-bias string and tap
       tree, which are regular, are typed out by a short script as the subcell
       critail_holdbias_string. Each redrawn cell's netlist was compared with that of its
       generated schematic by netgen, which reported a unique match for all five.
     - LVS of the drawn bit cell and sense stage against these schematics in
       critail_column; tests/test_schematics.py for the typed-out string.
   * - 23
     - Three steps above the edge could leave almost no gating at ff, 105 C.
     - serious
     - Taps placed for both ends of the trim's range (finding 18), and the ungated share of
       the leakage budgeted at a tenth (doc/notes/pull-ups.rst).
     - The model bench records each corner's edge and checks the trimmed code against a row
       of the array; hold_leakage at every corner; the crossing at ff, 105 C and 1.62 V
       (doc/crossings.rst). The taps were placed again when the model showed the cold
       corners' edges below code 0 (doc/notes/cold-edge.rst).
   * - 24
     - The model's VG balance made the tail carry current that bypasses it, so the model
       found no root at fs_hot and code 0.
     - serious
     - n1 I1 + n0 I0 = I_MG + I_jVG at VG, the high-side junctions adding to the supply
       current only.
     - model bench at every corner: at fs_hot, where every code retains, the model agrees
       with the row within 15.3% down to code 0.
   * - 25
     - The macro bench overran its time budget at ss_cold.
     - moderate
     - The restart of finding 20 replaces the trapezoidal run through 100 s of hold; the
       restart's operating point solves at pivrel 0.1 by gmin stepping, the gmin check of
       the hold current moved to hold_leakage, and at ss_cold, where every hold run powers
       up, the bench's two chains of runs go side by side.
     - doc/runtimes.rst gives each bench's time at its slowest corner and the CI time.
   * - 26
     - One cell flipping in hold collapsed its whole row, and the butterfly bench measured
       the second polarity in the collapsed row.
     - serious
     - Each polarity is pushed from its own settled hold state, and the SNM of a push is the
       noise at which the row loses its first bit (doc/notes/row-collapse.rst).
     - butterfly at every corner, which prints which bit was lost first.

3 Findings on the drawn column, the model and the trim
======================================================

The landed macro with its drawn column, model, trim controller and flow was reviewed by
reading its netlists, benches, model and documents, by a clean-clone CI run, and by
butterfly runs at conditions that its own benches did not cover, such as a code kept by a
cold trim held hot. Its findings continue the numbering at 27.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - A code kept by a cold trim lost its SNM when the die warmed: an ff die trimmed at
       -40 C kept code 2 (19/200 of vdd), which at 105 C left 0.46 V across the cells, 68.2 mV
       nominal and 35.6 mV at mean minus 3 sigma; an sf die trimmed at -40 C and held at 75 C
       gave 81.7 mV nominal.
     - serious
     - The taps were placed again so that code 2, the lowest code that any trim keeps, holds
       the data with its SNM at the hot end of every process (26/200 of vdd); codes 0 and 1
       lie above every cold edge and find the hot edges of the fast process
       (doc/notes/trim-window.rst). The leakage ratio at fs_hot gives up the stretch of 5.
     - The window rows of signoff/critail.toml: window_snm_ff and window_readback_ff (ff at
       105 C) and window_snm_sf and window_readback_sf (sf at 105 C and 1.62 V), each with
       the window code of benches/window_codes.csv, which `make trim-codes` writes from the
       model and the controller at -40 to 105 C.
   * - 28
     - The hold per code (2^26 cycles, 1.34 s) was sized from tt and ff_hot; at sf_cold a
       failing code loses its data only after 10 to 30 s, so a cold trim passes codes that
       fail and keeps the edge itself.
     - serious
     - The controller is unchanged. No code of the new ladder fails at -40 C by the physical
       model, so a cold trim keeps code 2 because code 0 retains, not because a loss was
       missed, and code 2 is safe hot (finding 27). The window codes come from the
       controller in Icarus with its real hold against the model's time to lose the data.
     - trim_logic cases slow_edge (an edge at code 6 that loses the data after 10 s: the
       controller keeps 8, not the failing edge) and slow_floor (codes 0 and 1 lose it after
       10 s: code 2), and the window cases of every process at -40 and 105 C; the off-by-one
       fault is still caught.
   * - 29
     - The model's cold edges were gmin's: its DC block runs at gmin 1e-17 sank about
       1e-16 A a cell through the junctions at VG's level, so the model put every process's
       edge at -40 C below code 0, while row 0 at gmin 1e-19 lost code 1 at sf_cold.
     - serious
     - gmin's current is taken off every junction of the block runs, whose currents are
       summed over the devices instead of read from the sources' branch currents, and the
       row is summed in the same way (doc/notes/model-cold-corners.rst, fourth attempt).
       With the new taps every edge at -40 C lies below code 0 by the physical model.
     - model bench at every corner (model_agreement, met at all five, with the model fitted
       again at gmin 1e-16 and the row's gmin floor under a tenth of every compared
       current); model_gmin in benches/model_fit.toml outside CI; `make window`.
   * - 30
     - At ff_hot the column logic on vdd drew 7.6 uA in hold beside the array's 58.8 nA and
       the generator's 1.2 uA, so gating cut the macro's total by only 1.27 times.
     - serious
     - Not fixed yet: the periphery on vdd that is off in hold must be made of long or
       high-threshold devices, or its supply gated, to at most the generator's current.
     - Not covered yet; listed in signoff/pending (periphery_hold_current).
   * - 31
     - CI took 45 minutes and about 260 CPU-minutes on 8 cores, so a 2-core machine would
       need over 130 minutes; the butterfly at ss_cold alone took 88 CPU-minutes.
     - moderate
     - CPU_FIX
     - doc/runtimes.rst, with the CPU-minutes of every bench and the whole run.
   * - 32
     - hold_gmin gave 3.07% between gmin 1e-17 and 1e-18 at ss_cold, while the model bench's
       row moved 13.6% between 1e-19 and 1e-20: a gmin/10 comparison shows gmin's share,
       not the resolution.
     - minor
     - A current near the simulator's tolerances carries the spread between two methods as
       its uncertainty. The model bench compares a row current at -40 C only from 5 fA a
       bit up, where gmin / 10 and reltol / 10 move it by under 2%; below that the spread
       reached 25% (doc/model.rst, section 5). With the new taps the trimmed ss_cold hold
       current is 13.6 fA a bit, where both checks agree within 1%.
     - model bench at ss_cold and sf_cold; model_tolerances in benches/model_fit.toml
       outside CI; hold_gmin at tt and ss_cold.
   * - 33
     - The datasheet said a stored 0 discharges RBL, and the holdbias bench loaded HS with
       four times the gate area of the real tails.
     - minor
     - The datasheet says a stored 1 (QB high) discharges RBL; the holdbias bench loads HS
       with the sixteen critail_tail instances and the array's HS wire.
     - holdbias at every corner (bias_current, and hs_return_ns against the real load).
   * - 34
     - Eight of the ten benches are Python that builds its deck from strings and then edits
       it, so a designer cannot open and run them.
     - moderate
     - Partly fixed: column_read and power are plain decks whose scripts write only the
       netlist and the cycles as included files, and no bench edits a deck's text; the
       macro, butterfly, hold-leakage and hold-model benches still build their decks.
     - tests/test_macro.py checks the plain decks against the macro's pins and the times that
       their scripts write; the rest is listed in signoff/pending (plain_decks).
   * - 35
     - The slow process kept code 2 and stayed nearly ungated when warm: leakage ratio 1.37
       to 2.48 at 25 and 105 C.
     - serious
     - Not fixed yet; a tail of W 1.5 um, L 0.15 um met it but fails at ss_cold
       (doc/notes/slow-warm-ratio.rst).
     - leakage_ratio_slow_warm, pending.
