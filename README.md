# critail

critail is a 256-bit (16 words of 16 bits) retention SRAM macro in SKY130 for an industrial
motor-control microcontroller. It is built on the shared-current 10T cell: every row has one
nfet_01v8 tail, gated by the hold-state signal HS, that carries both the cross-coupled core
current and the read-foot current of its 16 cells. In access HS sits at the supply; in hold it
sits at a trimmed code from a res_high_po string, the row's virtual ground VG rises until the
row's leakage equals the tail's, and every cell keeps its data across vdda minus VG. The main
figure is hold leakage per bit after trim.

This release is the whole macro as transistors with its core drawn: the bit cell, the sense
stage and the column of 16 cells are laid out in Magic, DRC-clean and LVS-matched, and every
bench that uses them simulates their extraction. The row driver, decoder, write driver,
controller and hold-bias generator are still schematics with estimated wire loads. There is a
testbench for every transistor row of the specification. A Python model of hold (model/),
fitted from block runs at each corner, gives leakage, VG, settling time and hold SNM against
code, corner and temperature, and is checked against a row of the array. The start-up trim
controller (rtl/critail_trim.sv) is verified by a cocotb bench on Icarus against the model of
every corner, passes a reset test in Icarus and goes through the stock OpenROAD flow on
sky130hd. The datasheet is doc/datasheet.rst.

## 1 Block diagram

```
 addr[3:0] --> critail_decoder (2 x critail_predec, 16 x critail_rowdrv) --> WWL[15:0], RWL[15:0]
 clk, we, re, hold --> critail_ctrl --> PCHB, WEN, REN, WDEN, LE, LEB, HOLDB
 code[3:0], hold --> critail_holdbias --HS--> 16 row tails (VG[15:0])
                                                   |
 din[15:0] --> 16 x critail_wdrv --> WBL/WBLB --> critail_array: 16 x critail_column
                                                   (16 x critail_bitcell + critail_sense)
 dout[15:0] <-- output latch <-- skewed inverter <-- RBL precharge + RBL
```

Leaf cells are xschem schematics in cells/, drawn with wires in the usual arrangement and
edited directly. Only the hold-bias generator's resistor string and tap tree, which are
regular, are typed out by a script (cells/critail_holdbias_string.py) as a subcell of
critail_holdbias. The upper levels are SPICE in netlist/
(critail_column.sp and critail_array.sp typed out by netlist/gen_netlists.py with the row
tail critail_tail.sp, critail_decoder.sp by netlist/gen_decoder.py, critail.sp written by
hand). The layout scripts are in layout/ (one per drawn cell, run by `make layout`). The
macro's pins are those of section 3 of the critail architecture.

The design departs from the plan where a design note gives the reason:

| Change | Reason | Note |
|---|---|---|
| M1, M2 and M8 are nfet_01v8_lvt of W 3 um in two fingers, M9 an nfet_01v8_lvt of W 0.42 um | at fs_hot the n+ junctions, which the tail does not gate, leaked as much as nfet_01v8 channels, capping the leakage ratio at 1.1 | doc/notes/junction-floor.rst |
| M3 and M4 are pfet_01v8 of W 0.42 um and L 0.5 um, not pfet_01v8_hvt | hvt pull-ups barely conduct at the 0.5 to 1 V left across the cells in hold, which closed the butterfly | doc/notes/pull-ups.rst |
| Hold is entered by letting VG settle for 100 s in a transient, not from a .nodeset operating point | nodesets on 512 nodes cost a second per Newton step and converged to the metastable state | doc/notes/hold-entry.rst |
| The wake-up and reads restart from the settled hold state, with every Q, QB, A and VG clamped while its operating point is solved | the wake-up in the same run as the 100 s hold stopped with 'timestep too small' | doc/notes/wake-up-restart.rst |
| Hold leakage is the sum of the static currents of every MOS terminal on vdda at the end of the settling | the supply's branch current in the settling transient was wrong by picoamps at -40 C, and the operating point of the settled state did not converge there | doc/notes/cold-supply-current.rst |
| Code 2, the lowest code that a trim keeps, sits at 26/200 of vdd, safe at every process's hot end; codes 0 and 1 lie above every edge at -40 C | a cold trim keeps code 2, and the die may then warm to 105 C; the leakage ratio at fs_hot gives up the stretch of 5 for it | doc/notes/trim-window.rst |
| The hold model takes gmin's current off every junction of its block runs and sums its currents over the devices | at -40 C gmin's junction current was as large as a cell's own and held the model's VG down | doc/notes/model-cold-corners.rst |

The other design failures met on the way are in doc/notes/ (hold SNM, a cell lost in hold
taking its row), and each block has its note in doc/.

## 2 Results

The table gives each row of the specification at each corner from the clean-clone CI run of
26 December 2026 at commit 1d85e7c (`bash .ci/run`, which runs `signoff run` on
signoff/critail.toml and signoff/critail_column.toml, on this machine's 8 cores). The bit cell and the
sense stage are simulated as extracted by Magic (capacitance only); the row driver, decoder,
write driver, controller and hold-bias generator come from their schematics with estimated
wire loads. read_access on the drawn column comes from the column's own configuration. Rows
that fail are listed in signoff/pending with their reasons. The trimmed codes are 2 at tt,
ss_cold, sf_cold and fs_hot and 3 at ff_hot: the trim controller's pick against the hold model
of each corner (benches/trim_codes.csv, `make trim-codes` on the same netlists).

| Row | tt | ss_cold | ff_hot | sf_cold | fs_hot | Limit | Status |
|---|---|---|---|---|---|---|---|
| readback (wrong bits, both patterns) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| hold_snm (mean minus 3 sigma of 30, mV) | 217.4 | 254.7 | 191.5 | 176.6 | 208.1 | at least 100 | met |
| leakage_ratio | 4.96 | 11.05 | 14.71 | 8.95 | 3.55 | at least 3 (5 stretch) | met; stretch missed at tt and fs_hot |
| trimmed hold leakage (pA per bit) | 3.730 | 0.0138 | 654.7 | 0.0866 | 58.0 | 5000 at ff_hot | met at ff_hot |
| ungated hold leakage (pA per bit) | 18.50 | 0.152 | 9634 | 0.776 | 206.0 | | |
| read_access, drawn column (ns) | 1.403 | 2.605 | 0.789 | 2.050 | 1.648 | at most 5 (3 stretch) | met |
| read_access with the periphery (ns) | 1.414 | 2.616 | 0.793 | 2.058 | 1.658 | at most 5 (3 stretch) | met |
| read_zero_margin (mV) | 699.0 | 824.8 | 487.9 | 860.3 | 443.9 | at least 0 | met |
| bias_current (uA, worst code) | 1.010 | 0.847 | 1.205 | 0.820 | 1.020 | at most 2 | met |
| supply_power, changing data (mW) | 0.266 | | | | | at most 0.3 | met |
| hold_gmin (% change at gmin / 10) | 0.0042 | 1.47 | | | | at most 5 | met |
| model_agreement (%, worst resolved code) | 0.068 | 0.354 | 0.014 | 2.17 | 0.033 | at most 25 | met |
| window_snm (mean minus 3 sigma of 30, mV, code 2 at 105 C) | | | 142.8 | 116.6 | | at least 100 | met |
| window_readback (wrong bits, code 2 at 105 C) | | | 0 | 0 | | 0 | met |
| trim_bench, trim_reset (failures, unknown outputs) | 0, 0 | | | | | 0 | met |
| trim_routed (violations), slack slow and fast (ns) | 0; 0.438, 0.146 | | | | | 0; at least 0 | met |

A trim runs once, at whatever temperature the part has, so code 2, the lowest code that any
trim keeps, was placed where it holds the data with its SNM at the hot end of every process
(26/200 of vdd, doc/notes/trim-window.rst). The window rows hold it at 105 C for the fast
process (ff_hot) and for the sf process (sf_cold moved to 105 C), each read back by the macro.
The cost is gating: the leakage ratio falls to 4.96 at tt and 3.55 at fs_hot, under the
stretch of 5 and over the limit of 3. A trim holds over 5% either side of its own supply, but
not over the full 1.98 to 1.62 V range (crossing_trim_supply in signoff/pending).

The leakage ratio is under 3 at the slow process from 0 C to 105 C, with the code 2 that every
trim of it keeps: 1.37 to 2.48 at 1.62 and 1.98 V (leakage_ratio_slow_warm in signoff/pending,
run build/runs/slow_warm_old). The best of three recorded attempts, a tail of W 1.5 um and
L 0.15 um with a pulsed read wordline, reached 3.31 at worst in single runs but is not in this
release: at ss_cold a mismatch sample then settled too slowly for the hold SNM bench, and the
trim controller's flow ran over its time limit in that run (doc/notes/slow-warm-ratio.rst).

The hold model takes gmin's current off every junction of its block runs (doc/model.rst), so
its edges at -40 C are physical: every process's edge there lies below code 0, and the row of
the array confirms the model's lowest retaining code at every corner. At -40 C the row is
compared only from 5 fA a bit up, where its current moves by under 2% with the simulator's
tolerances; below that the spread reaches a quarter (doc/notes/model-cold-corners.rst).

hold_leakage takes the hold current as the sum of the static currents of every MOS terminal
on vdda at the end of the settling (doc/notes/cold-supply-current.rst). The macro bench
restarts every wake-up from the settled hold state (doc/notes/wake-up-restart.rst). The drawn
column, run alone in its own configuration, is DRC-clean, LVS-matched and meets read_access
at every corner on its extraction; its planted contact slip is caught by LVS. The three
planted faults of the macro (the hold-bias string slip, the model wiring slip and the trim
controller's off-by-one) are caught by bias_current, model_agreement and trim_bench. The
crossings between the corners are in doc/crossings.rst, and the datasheet is
doc/datasheet.rst.

The project's own rows are cell_write_read (one cell of each polarity written and read at tt,
0 errors), dummy_read (no cell flips with WWL high and both write bitlines at vdda, at every
corner), read_zero_margin, hold_gmin and the four window rows.

## 3 Run times

The clean-clone CI run of 27 December 2026 at commit e7b322f took 20 minutes and 102
CPU-minutes on 8 cores with six jobs, within the 30 minutes and 150 CPU-minutes that the
critail architecture aims at. Runs of the same circuits on slower days of the machine took
63 minutes and 310 CPU-minutes (commit 62ba70e) and 52 minutes and 256 CPU-minutes (commit
c14c8a5), so the aim is not held on every day (ci_budget in signoff/pending). The hold
benches were cut to fit their corner's own time constant: the butterfly's 30 samples at
ss_cold from 88 to 6 CPU-minutes, hold_leakage at ss_cold from 17 to 1.3 minutes and the
model bench there from 11 to 6 (measured on 26 December 2026). The macro bench is what is
left: seven runs of 6 to 7.5 minutes in the faster run and 18 to 21 in the slowest, 48 and
134 CPU-minutes in all, about half of it in the writes and half in the restarts, whose held
nodes are clamped instead of fixed by `.ic`. CI takes its job count from the machine's cores
and memory (six on this machine).
doc/runtimes.rst gives each bench's time.

## 4 Use

The project needs `signoff`, the sign-off command installed on this machine, besides xschem,
Magic, netgen and ngspice. Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).

On a fresh machine, set up and run the main job (the macro bench at tt, printing its
figures), then the tests:

```
python3 -m pip install pytest==8.3.4 numpy==2.4.6 cocotb==1.9.2 find_libpython==0.5.1
make netlists layout && make macro
make test
```

`make netlists` builds the leaf netlists from the schematics and `make layout` the drawn
cells with Magic. The plain decks benches/column_read.sp and benches/power.sp include the
two files that change between runs, netlist.spice and cycles.spice, which their scripts write
into the run folder. `signoff sim signoff/critail.toml power --corner tt` leaves them in
build/signoff/critail/spec/power/tt, where
`SPICE_USERINIT_DIR=../../../spice ngspice -b power.sp` runs the deck again with the
sign-off's ngspice settings.

`make trim-codes` fits the hold model at every corner and runs the trim controller against
each, which writes benches/trim_codes.csv; the model bench checks that table in CI. It also
fits the model of every corner's process at -40, 0, 25, 50, 75 and 105 C and runs the
controller against those, which writes the window codes of benches/window_codes.csv that the
window rows apply. Outside CI, `make window` remakes the trim window of doc/window.csv from
the model, `make curves` the hold curves of doc/curves, `make crossings` the crossing runs of
doc/crossings.rst, and `make plots` the datasheet's plots from the last sign-off run (it
needs matplotlib). The trim logic needs Icarus Verilog and cocotb, its flow
OpenROAD-flow-scripts in $FLOW_HOME with Yosys and OpenROAD. `bash .ci/run` is the CI job:
it builds everything, runs the tests, runs `signoff run` on signoff/critail.toml and
signoff/critail_column.toml whole, prints the pending list and fails on SIGNOFF FAIL.

## 5 Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf-cell schematics, and the script that types out the hold-bias string and tap tree |
| layout/ | Magic scripts of the drawn cells and the script of the column picture |
| netlist/ | upper levels and their generators |
| model/ | hold model and its block runs |
| rtl/ | start-up trim controller |
| flow/ | OpenROAD flow settings and scripts of the trim controller |
| benches/ | testbenches: plain decks (.sp) and the scripts that write their changing parts or build the other decks; the trim logic bench, benches/trim_codes.csv and its generator |
| measure/ | measurement code of the command benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code and the schematics, test cases and planted faults |
| doc/ | block notes, design notes and the design review table |
