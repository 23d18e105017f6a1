==============================
critail_trim start-up trim
==============================

1 Design
========

critail_trim (rtl/critail_trim.sv) searches the hold-bias code at start-up. It runs on the
macro's clock, drives the macro's address, write, read, data, hold and code pins, and reads
DOUT. All of its outputs are registered. rst_n clears every register at once and is released
through a two-stage synchroniser, so that the controller leaves reset two clock edges after
rst_n rises, in step with the clock.

The search runs as a state machine with the states IDLE, WRITE, ENTER, HOLD, WAKE, READ and
JUDGE. A rising start in IDLE writes the checkerboard into the 16 rows (WRITE), leaves one
idle cycle with WE and RE low and raises HOLD with the code under test (ENTER), counts
HOLD_CYCLES cycles (HOLD), drops HOLD and waits one cycle for HS to return (WAKE), and reads
every row, comparing DOUT at the edge that ends each read cycle (READ). JUDGE then either
repeats the step with the inverse pattern, steps the code down after both patterns, or ends
the trim. The kept code is formed in one place: the failing code plus one plus MARGIN (2),
capped at 15, or MARGIN when code 0 retained, and 15 with the status failed when code 15
itself failed. The status encoding is given in the datasheet (section 4.2).

2 Verification
==============

The logic bench (command bench trim_logic, benches/trim_logic.py) runs a self-checking
cocotb bench on Icarus (benches/trim_logic/) and a reset test. The cocotb bench models the
macro in Python: it stores written rows, answers reads with the macro's timing, checks the
protocol (no access in hold, HOLD changing only with WE and RE low, no access in the cycle
after wake, no unknown input while busy) and asks a hold model at every wake-up whether the
data survived. A row lost in hold reads back as its inverse. The RTL runs with HOLD_CYCLES
set to 40, and the bench checks that every hold lasts exactly that many cycles while it gives
the model the product's hold time (2^26 cycles of 20 ns), which a simulation at 50 MHz could
not reach.

A hold model can lose a code only after a failure time, which at -40 C can be 10 to 30 s.
The model is asked whether the data survived the product's hold, so a code whose loss comes
later passes in the bench as it does in the product. The slow cases expect that pick, with
the edge kept above the code whose pass the controller trusted. The window cases expect the
reference search of the bench (searched_result in trim_cases.py) with the product's hold.

The cases are listed in the next table. Each counts one failure when its pick or status
differs from the expected one, and every breach of the protocol counts one more.

==================== ========================================= ==========================
Case                 Hold model                                Expected
==================== ========================================= ==========================
lowest_0             retains at every code                     code 2, gated
lowest_12            retains from code 12                      code 14, gated
lowest_13            retains from code 13                      code 15, ended at 15
lowest_14            retains from code 14                      code 15, ended at 15
none                 code 15 fails                             code 15, failed at 15
non_monotonic        retains 15 to 10 and 8 to 0               code 12, gated
short_hold           edge at 6, data lost after 1 s of hold;   code 2 from the short
                     trim holds 1 ms                           hold, flagged as wrong
repeat               edge 12, then edge 0 without reset        code 14, then code 2
slow_edge            codes 0 to 5 lost after 0.5 ms, code 6    code 8, gated (the
                     after 10 s, codes 7 to 15 retain          settled edge gives 9)
slow_floor           codes 0 and 1 lost after 10 s, codes 2    code 2, gated (the
                     to 15 retain                              settled edge gives 4)
corner_<name>        the hold model fitted at each corner      settled edge plus two
window_<name>_tm40   the hold model of each corner's process   reference search with
window_<name>_t105   fitted at -40 C and at 105 C              the product's hold
==================== ========================================= ==========================

The corner models are fitted within the bench run, through the sign-off command's fit bench
(benches/model_fit.toml) at every locked corner. The window models are fitted in the same run
through benches/window_fit.toml with `--at temp=-40` and `--at temp=105`, two fits at a time,
at each corner's own supply, res and cap. The reset test (reset_tb.sv) holds rst_n
low for 8 cycles with start low and 8 with start high, releases it into a trim against a
memory that keeps its data, and counts every output bit that is X or Z at a falling clock
edge. The planted fault tests/faults/trim_off_by_one.patch sets MARGIN to 1, which the
trim_bench row must catch.

3 Flow
======

benches/trim_flow.py runs the stock OpenROAD flow on sky130hd with flow/config.mk and
flow/critail_trim.sdc: a 20 ns clock, port budgets of 4 ns from the registers' mean clock
arrival, a buf_2 driver and 10 fF on every port, the slow (ss, 100 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty corners, and a derate of 5% on both sides. It then measures each
corner on the routed layout in OpenROAD, with parasitics extracted by the kit's max and min
rules. violations counts the router's DRC violations, the nets that break the antenna rule
and the max slew, capacitance and fanout violations at both corners; each slack is the worst
of setup and hold, recovery and removal included.

4 Results
=========

The logic bench was run with `signoff sim signoff/critail.toml trim_logic --out
build/runs/trim_logic` and took 79 s, most of it in the 15 model fits. Every one of the 25
cases gave its expected code and status, with no breach of the protocol
(trim_logic.failures = 0), and no output bit was unknown during or after reset
(trim_logic.reset_unknowns = 0). The corner cases kept codes 2 (tt), 2 (ss_cold), 3 (ff_hot),
2 (sf_cold) and 2 (fs_hot), which benches/trim_codes.csv holds. slow_edge kept code 8 and
slow_floor code 2. The window cases kept code 2 against every fit except ff_hot's process at
105 C, which kept 3 (section 5).

The off-by-one patch (tests/faults/trim_off_by_one.patch, MARGIN 1) was applied to a copy of
the project's benches, measurement code, model, RTL, netlists and configuration in
build/runs/fault_copy, and the same command run there gave trim_logic.failures = 23. Every
case failed except lowest_14 and none, whose code is 15 either way. In the clean-clone CI run
of 26 December 2026 the sign-off's own fault check of trim_bench failed under the patch as
well.

In the clean-clone CI run of 26 December 2026 the flow routed the controller with no
violation. The worst slacks with the 5% derate are
given in the next table.

====== ============== ============= ==========
Corner Setup (ns)     Hold (ns)     Worst (ns)
====== ============== ============= ==========
slow   10.413         0.438         0.438
fast   14.216         0.146         0.146
====== ============== ============= ==========

The flow took 10 minutes in the CI run and 9 minutes alone, most of it in detailed routing.

5 Trim window
=============

A trim runs once, at whatever temperature the part has, and the part then holds over -40 to
105 C. The window code of a process is the lowest code that a trim anywhere in that range
keeps, and it must hold the data at every other temperature. benches/window_codes.py (the
second step of `make trim-codes`) fits the hold model of each corner's process, at the
corner's own supply, res and cap, at -40, 0, 25, 50, 75 and 105 C through
benches/window_fit.toml, two fits at a time. It runs the trim controller in Icarus against
every fit, each code held for HOLD_CYCLES of the RTL against the model's failure time, and
writes benches/window_codes.csv. The hold temperature of a process is 105 C, or the
temperature of its highest edge in HS where that lies below 105 C and its edge above the
edge at 105 C.

A sign-off row applies the window code of its corner's process with `at = {window = 1}`,
which the sign-off command passes to the bench as SIGNOFF_WINDOW. measure/trimcodes.py then
reads the window row of benches/window_codes.csv in place of benches/trim_codes.csv, for the
butterfly, macro and hold_leakage benches alike. `--at code=N` still sets a code directly,
and a run that sets both is refused.

The window codes are given in the next table. Every figure comes from the model, in the run
`python3 benches/window_codes.py --out build/runs/window_codes` (1 minute 53 seconds).

========= ======== ======== ====== =========== =========== ============ ========
Process   Kept at  Kept at  Window Hold        Edge there  Cell supply  Model
of        -40 C    105 C    code   temperature (mV of HS)  there (V)    verdict
========= ======== ======== ====== =========== =========== ============ ========
tt        2        2        2      25 C        30.7        1.548        retains
ss_cold   2        2        2      105 C       0           1.429        retains
ff_hot    2        3        2      75 C        139.8       1.133        retains
sf_cold   2        2        2      75 C        95.7        0.956        retains
fs_hot    2        2        2      105 C       0           1.325        retains
========= ======== ======== ====== =========== =========== ============ ========

Trims at 0, 25 and 50 C keep code 2 for every process, and at 75 C ff_hot's process keeps
code 3. Every cold trim keeps code 2, the lowest code that a trim keeps, because every
process's edge at -40 C lies below code 0 (at most 67.2 mV of HS, for ff). The model retains
code 2 at every process and every fitted temperature. An edge of 0 means that code 0 retains
with HS at 0 V. The cell supply (vdd minus VG) at the window code is lowest at 105 C for the
ff and sf processes, 0.995 V and 0.859 V, although their highest edge lies at 75 C. ff_hot's
edge at 75 C is 1 mV above its edge at 105 C, which is within the 1 mV step of HS of the
model's edge sweep.

The window code was applied to transistor runs of the butterfly (nominal, no mismatch
samples) and the macro, given in the next table, whose result is the butterfly's nominal
hold SNM or the macro's wrong bits. The bit cell and the sense stage are extracted, the other
cells are schematics.

======================================= ==== =========== =========== =============================
Run                                     Code Cell supply Result      Folder
======================================= ==== =========== =========== =============================
butterfly, ff_hot (105 C), window=1     2    0.995 V     168.9 mV    build/runs/window_try
butterfly, sf_cold at 75 C, window=1    2    0.956 V     155.1 mV    build/runs/window_try_sf_t75
butterfly, sf_cold at 105 C, window=1   2    0.859 V     141.9 mV    build/runs/window_try_sf_t105
macro, ff_hot (105 C), window=1         2                0 bits      build/runs/window_try_macro
======================================= ==== =========== =========== =============================

Each run is `signoff sim signoff/critail.toml BENCH --corner CORNER --at window=1` with
`--samples 0` for the butterfly, `--at temp=T` where a temperature is given and `--out` the
folder. The cell supply of the three butterfly runs agrees within 1 mV with the model's at
the same code and temperature.
