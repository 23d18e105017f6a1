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
times any step of HS (critail architecture, section 6). Codes 0 to 14 are
taps of the string between 0.065 and 0.425 of VDD, placed from the hold
curves of every corner (section 5.1), and code 15 is VDD itself. Every tap is therefore a ratio of
the supply.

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
VSS      ground    string bottom and logic ground
======== ========= ==================================================

All inputs swing from VSS to VDD.

3 Resistor string
=================

The string is 200 identical units of res_high_po (W 0.35 um, L 8 um), each
placed as its own instance. Tap k is the node TAP_UNITS[k] units above VSS,
so its ratio of VDD is a whole number of units over 200 and does not move
with the sheet resistance or with temperature. The list is kept in
cells/critail_holdbias_string.py, which types out the string and the tap
tree as the subcell critail_holdbias_string. The select logic around it is
drawn in critail_holdbias.sch.

The unit is sized so that the string stays above 1.3 MOhm at res low,
1.98 V and -40 C. That keeps the current under the 1.6 uA budget of the
critail architecture (section 7), which protects the 2 uA limit of the
critail specification. At L 8 um the contact heads add relatively more than
at the earlier L 22 um, so the string current was taken from the testbench
(section 7) rather than scaled from one unit.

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

5.1 Tap placement and accuracy
------------------------------

The trim keeps the lowest retaining code plus two, so code 2 is the lowest
code that any trim keeps. A trim runs once, at whatever temperature the part
has, and at -40 C no code of the ladder fails, so a cold trim of every process
keeps code 2 and the part may then warm to 105 C. Code 2, at 26/200 of VDD,
is therefore placed for the hot end of every process: it leaves the fast
and the sf process their hold SNM at 105 C. Codes 0 (13/200) and 1 (19/200)
lie above every process's cold edge and find the hot edges of the fast
process, which lie at 0.07 of VDD (1.98 V) to 0.08 of VDD (1.62 V), so that
ff_hot retains from code 1 and keeps code 3. Above code 2 the ladder steps
by 5 units, so that two codes above any edge within the ladder leave a hot
fast die its hold SNM. The reasons for this ladder, and the leakage ratio
that it costs at tt and fs_hot, are given in doc/notes/trim-window.rst.

The source impedance of tap k is u(200-u)/200 units for u = TAP_UNITS[k],
up to 49.0 units (about 430 kOhm at tt) at tap 14 (86 units). The next table gives HS as
a fraction of VDD from the testbench at fs_hot, where the tree leaks most,
beside the design ratio (schematic, run build/runs/holdbias_all of
``signoff sim signoff/critail.toml holdbias --out build/runs/holdbias_all``).

====== ========= ========= ====== ========= =========
Code   HS / VDD  Units/200 Code   HS / VDD  Units/200
====== ========= ========= ====== ========= =========
0      0.06500   13        8      0.28001   56
1      0.09502   19        9      0.30505   61
2      0.13001   26        10     0.33001   66
3      0.15505   31        11     0.35511   71
4      0.18001   36        12     0.38001   76
5      0.20504   41        13     0.40507   81
6      0.23001   46        14     0.43001   86
7      0.25512   51        15     1.00000   (VDD)
====== ========= ========= ====== ========= =========

5.2 Settling after hold entry
-----------------------------

When HOLD rises, HS starts at VDD and the charge of the HS load flows into
the selected tap, which has only the string to discharge it. The settling
time grows with the tap's source impedance. With the earlier string of
72 units of L 22 um (up to 258 kOhm) a separate transient run gave 532 ns
(fs_hot) to 655 ns (ss_cold) at code 14. That run was not repeated for the
present string, whose tap impedance is up to 1.7 times higher, so about
1.1 us is expected at code 14 and less at the lower codes that the trim keeps.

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
the tap voltage. The testbench measures code 0, where HS starts lowest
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
tt        1.010          2.77
ss_cold   0.847          3.98
ff_hot    1.205          2.36
sf_cold   0.820          3.94
fs_hot    1.020          3.15
========= ============== ===============

Every line comes from the run build/runs/holdbias_all of
``signoff sim signoff/critail.toml holdbias --out build/runs/holdbias_all``,
with the HS load of the real tails. The return is about a third of what the
earlier testbench gave, because that testbench loaded HS with four times the
gate area of the tails and code 0 now starts 0.065 of VDD above VSS.

The crossings of the specification's ranges, the generator's worst current at
res low, -40 C and 1.98 V among them, are given with their runs in the
crossing results (doc/crossings.rst).

8 Testbench
===========

The testbench holds sixteen generators in hold, one for each code, with
the code pins and HOLD tied through 10 kOhm. Each generator has its own
supply source, and supply_ua is the largest of the sixteen average supply
currents between 10 ns and 60 ns. Every HS is loaded by the sixteen row
tails of the array (critail_tail, nfet_01v8 W 2 um L 0.5 um, with VG at VSS)
and the array's 6.19 fF of HS wire. A seventeenth generator at code 0 has HOLD driven through 1 kOhm with
a 150 ps falling edge at 20 ns, and hs_return_ns is the time from HOLD at
50% to HS at 98% of VDD.

The planted string fault labels the upper pin of unit 60, just below tap 9,
VDD, which leaves 60 units in the string and raises supply_ua to about 3.3
times its value, so bias_current fails at every corner.
