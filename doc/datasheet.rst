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
200 equal res_high_po units from VSS to VDD, so every tap is a fixed ratio of VDD. The taps
are not uniform: VG moves by four to seven times any step of HS, and the codes are placed
for the corners' edges (doc/holdbias.rst). The next table gives every tap.

==== ========== =========== =========== ===========
Code Tap/200    HS (V) 1.62 HS (V) 1.80 HS (V) 1.98
==== ========== =========== =========== ===========
0    0          0.0000      0.0000      0.0000
1    6          0.0486      0.0540      0.0594
2    19         0.1539      0.1710      0.1881
3    21         0.1701      0.1890      0.2079
4    25         0.2025      0.2250      0.2475
5    28         0.2268      0.2520      0.2772
6    31         0.2511      0.2790      0.3069
7    34         0.2754      0.3060      0.3366
8    38         0.3078      0.3420      0.3762
9    42         0.3402      0.3780      0.4158
10   47         0.3807      0.4230      0.4653
11   53         0.4293      0.4770      0.5247
12   60         0.4860      0.5400      0.5940
13   70         0.5670      0.6300      0.6930
14   85         0.6885      0.7650      0.8415
15   VDD        1.620       1.800       1.980
==== ========== =========== =========== ===========

Codes 0 and 1 serve to find the edge of the corners whose edge lies inside the ladder. A
corner that retains at code 0 keeps code 2, which was placed to leave enough supply across
the cells at sf_cold and enough gating at fs_hot.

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
data. By the hold model that is 0.16 s at tt (code 0) and 0.19 ms at ff_hot (code 1), so the
default leaves a margin of eight. A hold too short for the corner passes codes that lose the
data later, and the trim bench holds such a case. At -40 C the codes below 2 settle in
seconds, and row 0 of the array at sf_cold lost code 1 only after 10 to 30 s, which a hold of
1.34 s does not show; the trim then keeps code 2, which the taps place as a safe hold point
there (section 4.1). A trim that goes down to code 0 holds 32 times, so a trim takes at most
43 s.

A trim overwrites the array. Data that must survive a hold outside the trim's window
(section 4.3) is therefore held at code 15 until it has been read out; then the trim is
repeated at the new temperature or supply and the data written back.

4.3 Trim window
---------------

The retention edge moves with temperature and supply. The hold model gives the lowest
retaining code of each corner's process at other temperatures and supplies (model bench,
figures edge_code and edge_hs_mv), listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12 12

   * - Process of
     - -40 C
     - 0 C
     - 25 C
     - 50 C
     - 75 C
     - 105 C
     - 1.62 V
     - 1.98 V
   * - tt
     - 0
     - 1 (17)
     - 1 (30)
     - 1 (16)
     - 0
     - 0
     - 1 (31)
     - 1 (32)
   * - ss_cold
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ff_hot
     - 0
     - 2 (93)
     - 2 (111)
     - 2 (127)
     - 2 (140)
     - 2 (139)
     - 2 (133)
     - 2 (139)
   * - sf_cold
     - 0
     - 2 (59)
     - 2 (75)
     - 2 (89)
     - 2 (96)
     - 2 (52)
     - 0
     - 0
   * - fs_hot
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Each entry is the lowest retaining code, with the edge in mV of HS in parentheses where it
is above 0 V (`make window`, doc/window.csv, model). The temperature columns keep each
corner's supply and the supply columns its temperature. The edge rises with temperature at
first and falls again above 50 to 75 C, where the junctions at VG's level sink enough current
beside the tail to hold VG down.

A trimmed code keeps the data as long as the edge stays at or below it. By the model no
corner's edge rises above code 2 anywhere in -40 to 105 C and 1.62 to 1.98 V, while every
trimmed code is 2 or more, so a trim keeps retention over the whole range; the macro at the tt
code at ff_hot and fs_hot, and at the ff_hot code at 1.62 V, read back every bit
(doc/crossings.rst, transistors). The hold SNM is the narrower window: the code trimmed at
ff_hot with 1.98 V leaves a nominal SNM of 85.5 mV when the supply falls to 1.62 V, under the
100 mV of the specification (crossing ff_hot_lv). The rule is therefore to trim again before
a hold whose supply may be lower than the supply at the trim. The hold SNM at the trimmed code
was simulated at each corner's own temperature only, so a hold far from the temperature of
the trim is covered for retention by the model, not for its SNM limit.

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
     - 3
     - 1.195
     - 0.306
     - 1.010
     - 1.027
   * - ss_cold
     - 2
     - 0.00213
     - 0.00055
     - 0.847
     - 0.847
   * - ff_hot
     - 4
     - 229.8
     - 58.8
     - 1.205
     - 8.80
   * - sf_cold
     - 2
     - 0.0134
     - 0.0034
     - 0.820
     - 0.820
   * - fs_hot
     - 2
     - 40.3
     - 10.3
     - 1.019
     - 3.35

The array figures are hold_leakage's (the array, its tails and its bitline periphery on VDDA),
the generator's is the holdbias bench's supply current at the trimmed code, and VDD in hold
is what the array bench's VDD delivers to the generator and the sense and write-driver logic
of the 16 columns; the decoder and the control are not in that bench. The generator draws
almost the whole hold current of the macro at every corner but ff_hot, where the column
logic on VDD adds 7.6 uA.

6 Characteristics
=================

The next table gives every row of the specification at every corner from the clean-clone CI
run of 26 December 2026 (`bash .ci/run`, configurations signoff/critail.toml and
signoff/critail_column.toml). "Mixed" means transistors with the bit cell and the sense stage
as extracted by Magic (capacitance only) and the other leaf cells from their schematics with
estimated wire loads; "column" means the drawn and extracted column of the column
configuration; "model" the hold model, "logic" and "flow" the trim controller's benches. The
corners are those of the specification: tt (1.8 V, 25 C), ss_cold (1.62 V, -40 C), ff_hot
(1.98 V, 105 C), sf_cold (1.62 V, -40 C) and fs_hot (1.62 V, 105 C).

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
     - 3
     - 2
     - 4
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
     - 1.195
     - 0.00213
     - 229.8
     - 0.0134
     - 40.3
     - 5000 at ff_hot
     - mixed, hold_leakage
   * - Hold leakage per bit, code 15 (pA)
     - 18.50
     - 0.153
     - 9634
     - 0.776
     - 206.0
     - 
     - mixed, hold_leakage
   * - Leakage ratio
     - 15.5
     - 71.6
     - 41.9
     - 58.0
     - 5.12
     - at least 3 (5 stretch)
     - mixed, hold_leakage
   * - Hold SNM, mean minus 3 sigma of 30 (mV)
     - 181.1
     - 209.1
     - 132.4
     - 130.7
     - 185.3
     - at least 100
     - mixed, butterfly
   * - Supply power, reads and writes at 50 MHz (mW)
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
   * - Model against row 0 of the array, worst over retaining codes (%)
     - 4.6
     - 37.5 (open)
     - 4.8
     - 8.3 (open)
     - 15.3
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
     - 0.016
     - 3.07
     - 
     - 
     - 
     - at most 5
     - mixed, hold_leakage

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

model_agreement is open at ss_cold and sf_cold, where the model bench fails its check of the
trimmed code (doc/notes/model-cold-corners.rst); its figures there are the worst over every
code that the row retains. read_access and read_zero_margin are met on the extracted column,
with the periphery still from its schematics. Both stay in signoff/pending, with the supply
crossing of section 4.3.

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
