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
testbench for every transistor row of the specification; the model and the trim controller do
not exist yet.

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

Leaf cells are xschem schematics in cells/. The bit cell and the sense stage are drawn by
hand, wired in the usual arrangement, and edited directly; the other leaf cells are still
typed out by the generators in cells/gen/. The upper levels are SPICE in netlist/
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
| The wake-up and reads restart from the settled hold state, with .ic on every Q, QB, A and VG | the wake-up in the same run as the 100 s hold stopped with 'timestep too small' | doc/notes/wake-up-restart.rst |
| Hold leakage is read at the operating point of the settled state | the supply's branch current in the settling transient was wrong by picoamps at -40 C | doc/notes/cold-supply-current.rst |

The other design failures met on the way are in doc/notes/ (hold SNM, a cell lost in hold
taking its row), and each block has its note in doc/.

## 2 Results

The table gives each row of the specification with its figures, the bench that made them and
its status. The report of a run (build/signoff/critail/report.json and spec/table.md) holds
every corner's figure, and the rows that fail are listed in signoff/pending with their reasons.

| Row | Figure | Limit | Run | Status |
|---|---|---|---|---|
| readback_tt | 0 wrong bits of 768 read (256 before hold, 512 after) at tt | 0 | macro | met |
| readback | 0 at tt, ff_hot and fs_hot, 0 at ss_cold where it finished; no figure at sf_cold, where the wake-up run does not converge | 0 | macro | pending |
| read_access | 0.654 ns at tt, 1.136 ns worst (ss_cold) | 5 ns, extracted | column_read | met on the schematic; the column is not drawn yet |
| leakage_ratio | 220 at tt, 118 at ff_hot, 572 at sf_cold, 7.9 at fs_hot; -90 at ss_cold | at least 3 | hold_leakage | missed at ss_cold, pending |
| leakage_fast_hot | 0.110 nA per bit at ff_hot | 5 nA | hold_leakage | met |
| hold_snm | mean minus 3 sigma of 30 samples: 31 mV at tt, 191 at ss_cold, 3 at ff_hot, 78 at sf_cold, 16 at fs_hot | 100 mV | butterfly | missed, pending |
| supply_power | 0.128 mW at tt | 0.3 mW | power | met |
| bias_current | 1.305 uA worst (ff_hot) | 2 uA | holdbias | met |
| model_agreement | no model yet | 25% | none | pending |
| trim rows | no controller yet | | none | pending |

Every figure comes from the schematic with estimated wire loads, from the CI run of
`signoff run signoff/critail.toml` recorded in doc/runtimes.rst; a single bench is rerun with
`signoff sim signoff/critail.toml BENCH --corner CORNER`. The trimmed codes are 4 at tt, 6 at
ss_cold, 7 at ff_hot, 5 at sf_cold and 2 at fs_hot (benches/trim_codes.csv).

Further figures of the same runs at tt: the trimmed code is 4 (lowest retaining code 2), VG
in hold is 1.18 V, the trimmed hold current is 0.126 pA per bit against 27.8 pA per bit with
HS at the supply, the off-pfet channel share of the ungated leakage is below 0.001% and the
off-nfet channel share 95% (the rest is junction leakage), the gmin floor is 0.22 fA per bit
and the trimmed leakage moves by 0.018% when gmin is divided by 10. VG reaches 0.76 V at tt
and 0.54 V at ss_cold while all 16 columns discharge their read bitlines.

The project's own rows are cell_write_read (one cell of each polarity written and read at tt,
0 errors), dummy_read (no cell flips with WWL high and both write bitlines at vdda, at every
corner) and hold_gmin (the gmin/10 change at tt and ss_cold).

## 3 Run times

The macro bench takes 8 minutes at tt, the other benches between 0.1 and 1.5 minutes, and the
whole CI run took 19 to 20 minutes on 8 cores; doc/runtimes.rst gives each bench.

## 4 Use

The project needs `signoff`, the sign-off command installed on this machine, besides xschem,
Magic, netgen and ngspice. Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending).

On a fresh machine, set up and run the main job (the macro bench at tt, printing its
figures), then the tests:

```
python3 -m pip install pytest==8.3.4 && make netlists layout && make macro
make test
```

`make netlists` builds the leaf netlists from the schematics and `make layout` the drawn
cells with Magic. Outside CI, `make trim-codes` remakes benches/trim_codes.csv from
transistor sweeps, `make curves` the hold curves of doc/curves, and `make crossings` the
crossing runs of doc/crossings.rst. `bash .ci/run` is the CI job: it builds everything, runs
the tests, runs `signoff run` on signoff/critail.toml and signoff/critail_column.toml whole,
prints the pending list and fails on SIGNOFF FAIL.

## 5 Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf-cell schematics, and the generators of those not yet drawn by hand |
| layout/ | Magic scripts of the drawn cells and the script of the column picture |
| netlist/ | upper levels and their generators |
| benches/ | testbenches, the trim sweep and benches/trim_codes.csv |
| measure/ | measurement code of the command benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code and the schematics, test cases and planted faults |
| doc/ | block notes, design notes and the design review table |
