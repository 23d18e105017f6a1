=======================================
critail 256-bit retention SRAM macro
=======================================

1 Description
=============

critail is a 16-word by 16-bit SRAM macro in SKY130 for an industrial motor-control
microcontroller, built on the shared-current 10T cell. Every row has one nfet_01v8 tail
(MG) gated by the hold-state signal HS. The tail carries the current of the row's
cross-coupled cores and the foot of its single-ended read stacks, so the row's virtual
ground VG is shared by both. In access HS sits at the supply and VG near ground. In hold HS
drops to a tap of a res_high_po string chosen by a 4-bit code, VG rises until the row's
leakage equals what the starved tail carries, and every cell keeps its data across vdda
minus VG. A start-up trim finds the lowest code at which the array still holds a pattern and
keeps two codes above it.

The macro runs from 1.62 to 1.98 V over -40 to 105 C with a 50 MHz clock. Its main figure is
the hold leakage per bit after trim, given in section 6 with every other figure of the
specification.

2 Pins and timing
=================

The macro's pins are listed below, in the order of the subcircuit critail (netlist/critail.sp).

=========== ========= ===============================================================
Pin         Direction Function
=========== ========= ===============================================================
CLK         in        50 MHz clock; the high half precharges, the low half accesses
A0..A3      in        row address
WE, RE      in        write DIN into the row, or read the row onto DOUT, in the low half
DIN0..15    in        write data
DOUT0..15   out       read data, held from the end of a read until the next read
HOLD        in        1 selects hold: wordlines off, bitlines high, HS at the code
CODE0..3    in        hold-bias code; code 15 is VDD
VDDA        supply    cells, write-bitline pull-ups and RBL precharge
VDD         supply    decoder, control, sense stages, latches, hold-bias generator
VSS         ground    every ground, the tails' sources included
=========== ========= ===============================================================

All inputs change only while CLK is high and settle 2 ns before CLK falls. At the falling
edge the selected wordline rises; a write pulls one write bitline of each column low, and a
read of a stored 1 (QB high) discharges RBL through M8, which the skewed inverter senses. The output latch is open
only in the low half of a read cycle, so DOUT holds the last read through write and idle
cycles. HOLD may change only while CLK is high with WE and RE low, and after HOLD falls the
first access follows in the next cycle. The read access time, RWL rising to a valid sense
output, is given in section 6.

3 Operating modes
=================

The modes are set by the pins as the next table shows.

========= ==== ======= ============================================================
Mode      HOLD WE, RE  What the macro does
========= ==== ======= ============================================================
write     0    1, 0    DIN written into row A in the low half
read      0    0, 1    row A read onto DOUT in the low half
idle      0    0, 0    RBLs precharged in the high half, DOUT held
hold      1    0, 0    wordlines off, bitlines at VDDA, HS at the tap of CODE; CLK may stop
========= ==== ======= ============================================================

In access HS is VDD whatever the code. The trim controller (section 4.2) drives these pins
itself while it runs.

4 Hold and its trim
===================

4.1 Codes and taps
------------------

Code 15 connects HS to VDD, so the tails are fully on. Codes 0 to 14 are taps of a string of
200 equal res_high_po units from VSS to VDD, so every tap is a fixed ratio of VDD. VG moves
by four to nine times any step of HS, so the taps are placed for the retention edges of the
processes rather than spread evenly (doc/holdbias.rst). The next table gives every tap.

==== ========== =========== =========== ===========
Code Tap/200    HS (V) 1.62 HS (V) 1.80 HS (V) 1.98
==== ========== =========== =========== ===========
0    13         0.1053      0.1170      0.1287
1    19         0.1539      0.1710      0.1881
2    26         0.2106      0.2340      0.2574
3    31         0.2511      0.2790      0.3069
4    36         0.2916      0.3240      0.3564
5    41         0.3321      0.3690      0.4059
6    46         0.3726      0.4140      0.4554
7    51         0.4131      0.4590      0.5049
8    56         0.4536      0.5040      0.5544
9    61         0.4941      0.5490      0.6039
10   66         0.5346      0.5940      0.6534
11   71         0.5751      0.6390      0.7029
12   76         0.6156      0.6840      0.7524
13   81         0.6561      0.7290      0.8019
14   86         0.6966      0.7740      0.8514
15   VDD        1.620       1.800       1.980
==== ========== =========== =========== ===========

Code 2 is the lowest code that a trim keeps. It is placed so that a cold trim of any process,
which keeps code 2, still holds the data with its SNM when the die warms to 105 C. Codes 0 and
1 lie above every process's retention edge at -40 C and find the hot edges of the fast
process. Above code 2 the taps step by 5 units (doc/notes/trim-window.rst).

4.2 Start-up trim
-----------------

The trim controller critail_trim (rtl/critail_trim.sv) finds the code. Its ports are listed
below.

=========== ========= ===============================================================
Port        Direction Function
=========== ========= ===============================================================
clk         in        the macro's clock
rst_n       in        reset, asserted at once, released two clk edges after it rises
start       in        a rising edge while idle starts a trim
busy        out       high while a trim runs
done        out       high after a trim, until the next start
code[3:0]   out       the kept code, 15 after reset and during a trim
status[1:0] out       result of the last trim, listed below
mem_*       out, in   the macro's A, WE, RE, DIN, HOLD, CODE and DOUT
=========== ========= ===============================================================

The status values are given in the next table.

====== ==================================================================
status Meaning
====== ==================================================================
00     no result yet (after reset, and while a trim runs)
01     gated: the kept code is below 15
10     ended at 15: the lowest retaining code was 13, 14 or 15
11     failed at 15: code 15 itself lost the data; code 15 is kept
====== ==================================================================

A trim writes the checkerboard into all 16 rows, holds at code 15 for HOLD_CYCLES cycles,
wakes, waits one cycle and reads every row back. It then does the same with the inverse
pattern, so that both states of every cell are tried, and steps the code down. It stops at
the first code that loses a bit, keeps the lowest code that retained plus two, capped at 15,
and never goes below code 0 (code 0 retaining gives code 2). HOLD_CYCLES is 2^26 by default,
1.34 s at 50 MHz. The hold at a code must outlast the time in which a failing code loses its
data. By the hold model the only code that fails at a locked corner is code 0 at ff_hot, which
loses it after 0.28 ms, and VG settles at the trimmed code within 0.28 s at every corner
(ss_cold, model bench of the CI run named in section 6). At -40 C a failing code would take
10 to 30 s, but by the hold model no code of the ladder fails there: every process's edge at -40 C lies below
code 0, so a cold trim keeps code 2 because code 0 retains, and code 2 is safe at the hot end
(section 4.3). A trim that goes down to code 0 holds 32 times, so a trim takes at most 43 s.

A trim overwrites the array. Data that must survive a hold whose supply may fall by more
than 5% below the supply at the trim (section 4.3) is therefore held at code 15 until it has
been read out; then the trim is repeated at the new supply and the data written back.

4.3 Trim window
---------------

The trim runs once, at whatever temperature the part has, and the part then lives over -40 to
105 C. The retention edge moves with temperature: by the hold model the fast process's edge
lies at 67 mV of HS at -40 C and at 139 mV at 105 C. The hold model and the trim controller
together give the code that a trim keeps at each temperature, each code held for the
controller's own 1.34 s against the model's time to lose the data (`make trim-codes`,
benches/window_codes.csv, model). The lowest of a process's codes is its window code, the
code that a trim anywhere in the range can leave it with. The next table lists them, with the
temperature at which the window code leaves the cells the least supply.

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 9 9 9 10 20

   * - Process of
     - -40 C
     - 0 C
     - 25 C
     - 50 C
     - 75 C
     - 105 C
     - Window code
     - Held at (across the cells)
   * - tt
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 105 C (1.319 V)
   * - ss_cold
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - -40 C (1.361 V)
   * - ff_hot
     - 2
     - 2
     - 2
     - 2
     - 3
     - 3
     - 2
     - 105 C (0.995 V)
   * - sf_cold
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 105 C (0.859 V)
   * - fs_hot
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 105 C (1.325 V)

Every process keeps code 2 wherever it is trimmed, but for the fast process trimmed at 75 C or
above, which keeps code 3. Code 2 is therefore held at each process's hot end by rows of the
project's own configuration, each with 30 mismatch samples, and the macro reads back there.
The next table gives their figures.

============================================ ==== ============== ============ =============
Case                                         Code Mean (mV)      Mean - 3     Wrong bits
                                                                 sigma (mV)   read back
============================================ ==== ============== ============ =============
ff, 105 C, 1.98 V (row window_snm_ff)        2    163.1          142.8        0
sf, 105 C, 1.62 V (row window_snm_sf)        2    137.0          116.6        0
============================================ ==== ============== ============ =============

Both come from the clean-clone CI run of 26 December 2026 at commit 1d85e7c (mixed: extracted bit cell and sense stage, the rest from its
schematics), with the butterfly and macro benches.

The sf process at 75 C, where its edge is highest, keeps 129.8 mV at mean minus 3 sigma
(build/runs/window_snm_sf75_26), more than at 105 C, where its cells keep less supply.

A trim also holds when the supply moves by 5% from its value at the trim. The fast process
trimmed cold at 1.98 V and held at 105 C and 1.881 V keeps 126.0 mV at mean minus 3 sigma
(build/runs/window_snm_ff_lv5_26, 30 samples, mixed), and a trim at 1.62 V keeps its code when
the supply rises. The full range is not covered: the fast process trimmed cold and held at
105 C and 1.62 V leaves a nominal hold SNM of 99.75 mV with code 2 (schematic periphery,
extracted bit cell, run build/signoff/cross_ff_lv of 27 December 2026), and 99.23 mV with the
high passives of the crossing ff_hot_lv (build/signoff/cross_bf), under the 100 mV of the
specification, and a higher code 2 would take fs_hot's leakage ratio
under 3. This case stays listed in signoff/pending (crossing_trim_supply). The code that
ff_hot trims itself at 1.98 V, code 3, keeps 124.5 mV at 1.62 V
(build/runs/cross_ff_lv_code3). A part whose supply may fall by more than 5% after the trim
therefore holds its data at code 15 until it has been read out, and is trimmed again at the
lower supply.

4.4 A cell lost in hold takes its row
-------------------------------------

The cells of a row share one starved tail. When one cell of a row loses its state in hold,
its crossover current raises VG, the other cells of the row get less supply, and the row falls
into a collapsed state that holds itself; the data of the whole row is lost, and removing the
disturbance does not bring it back (doc/notes/row-collapse.rst). The trim reads every bit
back, so it finds the edge of the array's weakest cell.

5 Hold current
==============

Hold leakage per bit is the current that VDDA delivers to the array, its tails and the
devices that hold the bitlines high, over 256. The hold-bias generator draws from VDD beside
it. The macro's total hold current at the trimmed code is given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 16 10 16 16 16 16

   * - Corner
     - Code
     - Array per bit (pA)
     - Array, 256 bits (nA)
     - Generator (uA)
     - VDD in hold (uA)
   * - tt
     - 2
     - 3.730
     - 0.955
     - 1.010
     - 1.027
   * - ss_cold
     - 2
     - 0.0138
     - 0.0035
     - 0.847
     - 0.847
   * - ff_hot
     - 3
     - 654.7
     - 167.6
     - 1.205
     - 8.80
   * - sf_cold
     - 2
     - 0.0866
     - 0.0222
     - 0.820
     - 0.820
   * - fs_hot
     - 2
     - 58.0
     - 14.8
     - 1.020
     - 3.35

The array figures are hold_leakage's (the array, its tails and its bitline periphery on VDDA)
and the generator's is the holdbias bench's supply current, both from the clean-clone CI run of 26 December 2026 at commit 1d85e7c (mixed).
VDD in hold is what the array bench's VDD delivers to the generator and the sense and
write-driver logic of the 16 columns; the decoder and the control are not in that bench. The
generator draws almost the whole hold current of the macro at every corner but ff_hot and
fs_hot, where the column logic on VDD adds 7.6 uA and 2.3 uA. That periphery is not yet cut to
the generator's current (signoff/pending, periphery_hold_current).

6 Characteristics
=================

The next table gives every row of the specification at every corner from the clean-clone CI
run of 26 December 2026 at commit 1d85e7c (`bash .ci/run`, configurations signoff/critail.toml and
signoff/critail_column.toml). "Mixed" means transistors with the bit cell and the sense stage
as extracted by Magic (capacitance only) and the other leaf cells from their schematics with
estimated wire loads; "column" means the drawn and extracted column of the column
configuration; "model" the hold model, "logic" and "flow" the trim controller's benches. The
corners are those of the specification: tt (1.8 V, 25 C), ss_cold (1.62 V, -40 C), ff_hot
(1.98 V, 105 C), sf_cold (1.62 V, -40 C) and fs_hot (1.62 V, 105 C). The last two rows are the
project's window rows (section 4.3): ff_hot as it is, and the sf process moved to 105 C.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 8 14 16

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Limit
     - Source, bench
   * - Wrong bits read back after a trimmed hold, both patterns
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - mixed, macro
   * - Trimmed code
     - 2
     - 2
     - 3
     - 2
     - 2
     - 
     - benches/trim_codes.csv
   * - Read access, RWL to sense output (ns)
     - 1.403
     - 2.605
     - 0.789
     - 2.050
     - 1.648
     - at most 5 (3 stretch)
     - column, column_read
   * - Read access with the periphery as well (ns)
     - 1.414
     - 2.616
     - 0.793
     - 2.058
     - 1.658
     - at most 5 (3 stretch)
     - mixed, column_read
   * - Hold leakage per bit, trimmed (pA)
     - 3.730
     - 0.0138
     - 654.7
     - 0.0866
     - 58.0
     - 5000 at ff_hot
     - mixed, hold_leakage
   * - Hold leakage per bit, code 15 (pA)
     - 18.50
     - 0.152
     - 9634
     - 0.776
     - 206.0
     - 
     - mixed, hold_leakage
   * - Leakage ratio
     - 4.96
     - 11.05
     - 14.71
     - 8.95
     - 3.55
     - at least 3 (5 stretch)
     - mixed, hold_leakage
   * - Hold SNM, mean minus 3 sigma of 30 (mV)
     - 217.4
     - 254.7
     - 191.5
     - 176.6
     - 208.1
     - at least 100
     - mixed, butterfly
   * - Supply power, alternating writes and reads of changing data at 50 MHz (mW)
     - 0.266
     - 
     - 
     - 
     - 
     - at most 0.3
     - mixed, power
   * - Hold-bias generator current, worst code (uA)
     - 1.010
     - 0.847
     - 1.205
     - 0.820
     - 1.020
     - at most 2
     - mixed, holdbias
   * - Model against row 0 of the array, worst over resolved codes (%)
     - 0.068
     - 0.354
     - 0.014
     - 2.17
     - 0.033
     - at most 25
     - model, model
   * - Read-zero margin over the sense trip point (mV)
     - 699.0
     - 824.8
     - 487.8
     - 860.3
     - 443.8
     - at least 0
     - column, column_read
   * - Hold current change at gmin / 10 (%)
     - 0.0042
     - 1.47
     - 
     - 
     - 
     - at most 5
     - mixed, hold_leakage
   * - Hold SNM with the window code at 105 C, mean minus 3 sigma (mV)
     - 
     - 
     - 142.8
     - 116.6 (105 C)
     - 
     - at least 100
     - mixed, butterfly
   * - Wrong bits with the window code at 105 C
     - 
     - 
     - 0
     - 0 (105 C)
     - 
     - 0
     - mixed, macro

The supply power is for changing data (16-bit LFSR words, each written to a row and read back
in the next cycle). It rises with the number of ones read, because each column that reads a 1
discharges its RBL through M8, and reads that return all ones exceed the 0.3 mW of the
specification.

The trim controller's figures do not depend on a process corner. The next table gives them.

======================================================= ===== ========== ======
Row                                                     Value Limit      Source
======================================================= ===== ========== ======
trim bench failures, cases against every corner's model 0     0          logic
outputs unknown after reset, Icarus                     0     0          logic
violations of the routed controller                     0     0          flow
worst slack, slow corner, 5% derate (ns)                0.438 at least 0 flow
worst slack, fast corner, 5% derate (ns)                0.146 at least 0 flow
======================================================= ===== ========== ======

The leakage ratio misses its stretch of 5 at tt (4.96) and fs_hot (3.55): code 2 sits at
26/200 of VDD so that one trim holds over the whole temperature range (section 4.3), which the
critail architecture (section 6) allows against the stretch. At ss_cold the trimmed hold
current is 13.8 fA a bit; the model bench's row gives 13.6 fA there, and its current moves by
0.85% at gmin / 10 and 0.54% at reltol / 10 (doc/notes/model-cold-corners.rst), which is the
uncertainty of that figure. read_access and read_zero_margin are met on the extracted column,
with the periphery still from its schematics. Both stay in signoff/pending, with the supply
crossing of section 4.3.

The leakage ratio is under the 3 of the specification at the slow process from 0 C to 105 C:
with the code 2 that every trim of that process keeps, it is 1.92 at 25 C and 1.62 V, 1.37 at
25 C and 1.98 V, 2.48 at 105 C and 1.62 V and 1.90 at 105 C and 1.98 V (hold_leakage, mixed,
run build/runs/slow_warm_old; row leakage_ratio_slow_warm in signoff/pending). There the tail
still carries most of the row's leakage. Three attempts are recorded in
doc/notes/slow-warm-ratio.rst; the best, a tail of W 1.5 um and L 0.15 um with a pulsed read
wordline, reached 3.31 at worst in single runs but is not in this release, because a
mismatch sample at ss_cold then settled too slowly for the hold SNM bench.

7 Plots
=======

The plots are made by doc/make_plots.py from the run named in section 6 (`make plots`).

.. image:: hold_leakage.png

Hold leakage per bit against code at every corner, from the model (lines) and from row 0 of
the array (dots); the trimmed code is marked.

.. image:: hold_snm.png

Hold SNM against code: the static SNM of one cell from the model, and the live-row butterfly
figure (mean minus 3 sigma of 30 samples) at the trimmed code.

.. image:: hold_entry.png

VG after hold entry at the trimmed code, from the model.

.. image:: read.png

A read of a stored 1 and of a stored 0 in the critical column at tt, extracted bit cell and
sense stage.

.. image:: critail_column.png

Layout of the drawn column: 16 bit cells, the RBL precharge, the skewed inverter and the output
latch.

.. image:: critail_trim.png

The trim controller as routed by the stock flow on sky130hd.

8 Changes from the published cell
=================================

The cell follows the shared-current 10T cell of Imani, Jafari, Ebrahimi and Rosing,
"Ultra-low power FinFET based SRAM cell employing sharing current concept" (Microelectronics
Reliability, 2015), section 3, in planar SKY130. The changes and their reasons are listed in
the next table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Change
     - Reason
   * - Read devices without back-gate connections
     - Planar bulk MOS has no independent back gate, so M7 and M9 are driven by their front gates only.
   * - No boosted read supply; M7 is an nfet_01v8 from VDDA gated by RWL
     - A boosted supply would add a rail. M7 gated by RWL keeps node A off VDDA in hold, so that M8 does not leak into VG across the full supply.
   * - Read foot kept on the shared VG
     - Sharing the tail between the core and the read path is the cell's technique.
   * - M1, M2 and M8 nfet_01v8_lvt of W 3 um in two fingers, M9 lvt of W 0.42 um
     - At fs_hot the n+ junctions, which the tail does not gate, leaked as much as regular-vt channels and capped the leakage ratio near 1 (doc/notes/junction-floor.rst).
   * - M3 and M4 pfet_01v8 of L 0.5 um, not hvt
     - hvt pull-ups barely conduct at the 0.5 to 1 V left across the cells in hold (doc/notes/pull-ups.rst).
   * - One tail of W 2 um and L 0.5 um for the 16 cells of a row
     - The tail is sized from hold, where its subthreshold current sets VG; the 16 read stacks of a row still pull VG only a few hundred mV in access.
   * - HS from a trimmed tap of a res_high_po string, not a fixed voltage
     - One fixed HS cannot serve SKY130's process and temperature range, over which the retention edge moves by a large part of the supply.

The FinFET figures are context only: at 800 mV the paper holds HS at 400 mV and reports 2.2
times less hold power than with HS at the supply, for 24.2% less hold SNM, and 2.6 times at
500 mV with HS at 250 mV (section 3.2); its boosted read supply sits near 870 mV at 800 mV
(section 3.4). critail trims HS per corner instead of fixing it, which the wide process and
temperature range of SKY130 needs.
