=====================================
critail_holdbias hold-bias generator
=====================================

1 Design
========

The generator sets the hold-state signal HS that gates the sixteen row tails.
A res_high_po string runs from VDD to VSS, and a four-level
transmission-gate tree puts the tap chosen by CODE3..CODE0 onto HS. While
HOLD is low every select bit is forced to 1, so the tree connects HS to VDD
(code 15) and the tails are fully on. While HOLD is high, HS sits at the
tap of the code.

The taps are not uniform, because the row's virtual ground moves by several
times any step of HS (critail architecture, section 6). Codes 0 to 14 form a
fine ladder from VSS in steps of vdd/72, and code 15 is VDD itself. Every
tap is therefore a ratio of the supply.

2 Ports
=======

The port order below is the order of the subcircuit.

======== ========= ==================================================
Port     Direction Function
======== ========= ==================================================
CODE0    in        code bit 0 (LSB), selects at the leaves of the tree
CODE1    in        code bit 1
CODE2    in        code bit 2
CODE3    in        code bit 3, selects at the output of the tree
HOLD     in        1 selects the tap of the code, 0 forces code 15
HS       out       hold-state signal to the gates of the row tails
VDD      supply    string and logic supply
VSS      ground    string bottom (tap 0) and logic ground
======== ========= ==================================================

All inputs swing from VSS to VDD.

3 Resistor string
=================

The string is 72 identical units of res_high_po (W 0.35 um, L 22 um), each
placed as its own instance. Fourteen units form the fine ladder from VSS to
tap 14, so tap k is at k/72 of VDD for k from 0 to 14. The remaining 58
units form the top segment from tap 14 to VDD. Because every segment is a
whole number of the same unit, the tap ratios do not move with the sheet
resistance or with temperature.

The unit is sized so that the string stays above 1.3 MOhm at res low,
1.98 V and -40 C. That keeps the current under the 1.6 uA budget of the
critail architecture (section 7), which protects the 2 uA limit of the
critail specification. The table below gives the resistance of one unit,
taken from an operating point of a single unit at each corner's model set.

====================================== ============ ==============
Models                                 Unit (kOhm)  String (MOhm)
====================================== ============ ==============
tt, 25 C                               22.83        1.644
ss_cold                                24.47        1.762
ff_hot                                 21.08        1.518
sf_cold                                25.29        1.821
fs_hot                                 20.38        1.467
tt fets, res low, -40 C                18.96        1.365
ff fets, res low, -40 C                19.61        1.412
====================================== ============ ==============

The narrow width gives the most resistance for the area. The width also
follows the poly CD of the fet corner, which is why the ff set reads higher
than the tt set at res low.

4 Transmission-gate tree and select logic
=========================================

The tree has 16 gates at the leaves (CODE0), 8 at the second level (CODE1),
4 at the third (CODE2) and 2 at the output (CODE3). Each gate is an
nfet_01v8 and a pfet_01v8 in parallel. Each select bit is formed as
SELBi = NOR(CODEi, HOLDB) and SELi = NOT SELBi, where HOLDB is HOLD
inverted. SELi is therefore CODEi OR NOT HOLD.

The four gates on the code-15 path (VDD, PAIR7, QUAD3, HALF1, HS) are wide,
because they charge the HS load when hold ends. Every other gate only
carries the current of a tap and is made minimum size. The sizes are listed
in the next table.

================================= ========= ============= ==== ===========
Device                            Type      W / L (um)    nf   Instances
================================= ========= ============= ==== ===========
tree gate, code-15 path           nfet_01v8 2 / 0.15      1    4
tree gate, code-15 path           pfet_01v8 8 / 0.25      4    4
tree gate, other                  nfet_01v8 0.42 / 0.15   1    26
tree gate, other                  pfet_01v8 0.42 / 0.25   1    26
HOLD inverter, SEL inverters      nfet_01v8 0.84 / 0.15   1    5
HOLD inverter, SEL inverters      pfet_01v8 2 / 0.25      1    5
NOR2 pull-downs                   nfet_01v8 0.84 / 0.15   1    8
NOR2 series pull-ups              pfet_01v8 1 / 0.25      1    8
================================= ========= ============= ==== ===========

Every pfet in the cell has L 0.25 um. A pfet_01v8 of L 0.15 um leaks about
0.12 uA per um of width at ff_hot with 1.98 V across it (device operating
point, gate at source), against 11 pA per um at L 0.25 um. By that figure,
at L 0.15 um the five off pfets of the select logic at code 0 would draw
about 1.2 uA. An off code-15 gate with VDD on one side (codes 7, 11, 13 and
14) would leak about 0.9 uA into the selected path, which is several steps
at a tap of 150 kOhm or more.

5 Operation in hold
===================

5.1 Tap accuracy
----------------

The source impedance of tap k is k(72-k)/72 units, up to 258 kOhm at tap 14
at tt. The leakage of the tree into the selected path moves HS by at most
7e-5 of VDD over codes 0 to 14 (fs_hot), which is 0.005 of a step. The
next table gives HS as a fraction of VDD at tt.

====== ========= ========= ====== ========= =========
Code   HS / VDD  k / 72    Code   HS / VDD  k / 72
====== ========= ========= ====== ========= =========
0      0.00000   0.00000   8      0.11112   0.11111
1      0.01389   0.01389   9      0.12501   0.12500
2      0.02778   0.02778   10     0.13890   0.13889
3      0.04167   0.04167   11     0.15278   0.15278
4      0.05556   0.05556   12     0.16667   0.16667
5      0.06945   0.06944   13     0.18056   0.18056
6      0.08334   0.08333   14     0.19445   0.19444
7      0.09723   0.09722   15     1.00000   (VDD)
====== ========= ========= ====== ========= =========

5.2 Settling after hold entry
-----------------------------

When HOLD rises, HS starts at VDD and the charge of the HS load flows into
the selected tap, which has only the string to discharge it. Tap 14 is
pulled up to between 1.39 V (sf_cold) and 1.79 V (ff_hot) and then decays
with the tap's source impedance and the HS load. The table below gives the
time from HOLD rising through 50% to HS coming within half a step of its
final value, from a separate transient run of the generator with the same
load and HOLD drive as the testbench.

========= ========== ==========
Corner    Code 14    Code 7
========= ========== ==========
tt        583 ns     307 ns
ss_cold   655 ns     369 ns
ff_hot    574 ns     290 ns
sf_cold   631 ns     327 ns
fs_hot    532 ns     310 ns
========= ========== ==========

HS approaches its tap from above, so the tails conduct more than at the
final code while it settles and the virtual ground of each row stays lower.
The settling therefore costs some leakage but never retention. The hold time
of each trim step must still be longer than this settling time, which it is
by a wide margin at the cold corners.

6 Return to VDD after hold
==========================

When HOLD falls, HOLDB rises, every SELBi falls and every SELi rises, which
takes 0.25 ns (ff_hot) to 0.46 ns (ss_cold) from HOLD at 50% to SEL0 at 50%.
The rest of the return time is the code-15 path charging the HS load from
the tap voltage. The testbench measures code 0, where HS starts from VSS
and has the longest way to go.

7 Results
=========

The figures below come from the holdbias testbench on the schematic, run
with ``signoff sim signoff/critail.toml holdbias --corner CORNER``. The
limit on supply_ua is the 2 uA of the critail specification (row
bias_current) and the budget on hs_return_ns is 15 ns at ss_cold.

========= ============== ===============
Corner    supply_ua (uA) hs_return_ns
========= ============== ===============
tt        1.095          8.19
ss_cold   0.920          11.62
ff_hot    1.305          6.70
sf_cold   0.890          11.99
fs_hot    1.105          8.82
========= ============== ===============

The same testbench was also run once at the crossings of the specification's
ranges. The ff crossings used ``--corner ff_hot --at temp=-40`` and
``--corner ff_hot --at vdd=1.62``. The tt-fet crossing was a plain ngspice
run of the testbench with the tt fet models, res and cap low, -40 C and
1.98 V. All of them meet the 1.6 uA budget.

====================================== ============== ===============
Crossing                               supply_ua (uA) hs_return_ns
====================================== ============== ===============
ff fets, res low, -40 C, 1.98 V        1.403          6.35
tt fets, res low, -40 C, 1.98 V        1.451          6.79
ff fets, res low, 105 C, 1.62 V        1.068          8.77
====================================== ============== ===============

8 Testbench
===========

The testbench holds sixteen generators in hold, one for each code, with
the code pins and HOLD tied through 10 kOhm. Each generator has its own
supply source, and supply_ua is the largest of the sixteen average supply
currents between 10 ns and 60 ns. Every HS is loaded by sixteen tail gates
(nfet_01v8, W 4 um, L 1 um, lumped as one device of nf 16) and 7.5 fF of
wire. A seventeenth generator at code 0 has HOLD driven through 1 kOhm with
a 150 ps falling edge at 20 ns, and hs_return_ns is the time from HOLD at
50% to HS at 98% of VDD.

The planted string fault labels the upper pin of the tenth top-segment unit
VDD, which leaves 24 units in the string. It raises supply_ua to between
2.67 uA (sf_cold) and 3.91 uA (ff_hot), so bias_current fails at every
corner.
