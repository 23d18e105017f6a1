====================================
critail_decoder row decoder
====================================

1 Design
========

The decoder turns the row address A3..A0 into one write wordline (WWL) or
one read wordline (RWL) out of sixteen. Two static CMOS 2-to-4 predecoders
(critail_predec) decode A1:A0 onto PL0..PL3 and A3:A2 onto PH0..PH3. Row r
(r = 4 * high + low) has one critail_rowdrv, which combines PL(low) and
PH(high) in a NAND2 and an inverter into the row select SEL.

Each wordline has its own NAND3 of SEL, the enable (WEN or REN) and HOLDB,
followed by an inverting driver::

    WWLr = PLlow & PHhigh & WEN & HOLDB
    RWLr = PLlow & PHhigh & REN & HOLDB

The enable and HOLDB enter at the last logic stage, so a wordline falls
two gate delays after its enable falls, whatever the address does next.
The enable transistor sits next to the NAND3 output because the enable is
the last input to arrive in a cycle. With HOLDB low no wordline can rise,
even if an enable is asserted.

The predecoders settle in the high clock half. The selected wordline rises
after the enable rises in the low half and falls when the enable falls at
the rising clock edge.

Every pfet in both cells is pfet_01v8_hvt. In hold every wordline driver
holds its wordline low with its pull-up off, and the SKY130 models at
ff_hot give 116 nA of off current for a pfet_01v8 of W 1 um and L 0.15 um
against 0.36 nA for pfet_01v8_hvt of the same size. The HVT drive loss of
about 30% is taken up by the driver width.

2 Ports
=======

The port order of each subcircuit is the order of its table.

The decoder level is critail_decoder.

============== ========= ==================================================
Port           Direction Function
============== ========= ==================================================
A0..A3         in        row address, A0 is the LSB
WEN            in        write wordline enable, high in the low half of a write
REN            in        read wordline enable, high in the low half of a read
HOLDB          in        low in hold, forces every wordline low
WWL0..WWL15    out       write wordlines
RWL0..RWL15    out       read wordlines
VDD            supply    decoder supply
VSS            ground    ground
============== ========= ==================================================

The predecoder is critail_predec. Pk is high when {A1, A0} = k.

======== ========= ==================================================
Port     Direction Function
======== ========= ==================================================
A0, A1   in        address pair, A0 is the LSB
P0..P3   out       one-hot predecoded lines
VDD      supply    supply
VSS      ground    ground
======== ========= ==================================================

The row driver is critail_rowdrv.

======== ========= ==================================================
Port     Direction Function
======== ========= ==================================================
PA       in        one output of the low predecoder
PB       in        one output of the high predecoder
WEN      in        write wordline enable
REN      in        read wordline enable
HOLDB    in        low in hold
WWL      out       write wordline
RWL      out       read wordline
VDD      supply    supply
VSS      ground    ground
======== ========= ==================================================

All inputs swing from VSS to VDD. Each enable presents about 48 fF to its
driver and each address pin about 6 fF (switched charge over vdd at tt,
without wire).

3 Devices
=========

All devices have L = 0.15 um. The sizes and the reason for each are given
in the table below.

============================ ============ ============ ==========================================
Stage                        nfet W (um)  pfet W (um)  Reason
============================ ============ ============ ==========================================
address inverter             0.65         1.3          drives two NAND2 inputs
predecoder NAND2             1.0 (stack)  0.65         drives one inverter only
predecoder output inverter   1.0          2.0          four row NAND2 inputs and 40 um of wire
row select NAND2             0.65 (stack) 0.65         drives one inverter only
row select inverter          0.65         1.3          drives both NAND3 gates of the row
wordline NAND3, enable       1.5 (stack)  2.0          the pull-up sets the wordline fall delay
wordline NAND3, HOLDB, SEL   1.5 (stack)  1.0          these inputs are never timed
wordline driver              1.5          4.0 (nf 2)   32 fF of wordline within 300 ps
============================ ============ ============ ==========================================

The wordline load is 32 write-access gates (nfet_01v8, W 0.5 um) or 16
read-access gates (nfet_01v8, W 1 um), with 80 um of wire at 0.15 fF/um in
both cases. Either load switches about 32 fF at tt. The decoder netlist
carries 6 fF of estimated wire on each predecoder output (40 um at 0.15
fF/um). The wordline wire and the wires of WEN, REN and HOLDB are loaded
by the column and macro netlists.

4 Timing
========

The figures below come from a transient testbench of critail_decoder with
netlisted schematics, run once at each corner with ngspice-45 and the
corner's model header. It is a scratch testbench, not yet a listed bench.
A0..A3, WEN, REN and HOLDB are driven from PWL sources with 150 ps edges
through 1 kOhm. Each WWL is loaded by an nfet_01v8 of W 16 um in 32 fingers
and 12 fF, each RWL by an nfet_01v8 of W 16 um in 16 fingers and 12 fF,
with source and drain at VSS. Each enable and HOLDB carries 7.2 fF.

The run steps through all sixteen addresses, each with a write cycle (WEN)
and then a read cycle (REN) at 20 ns. For even rows the address changes at
the start of the high half, together with the falling enable, and for odd
rows it settles 2 ns before the clock falls. Then three cycles with HOLDB
low and the enables pulsing, and four more cycles with idle and access
cycles, follow.

Delays are taken from 50% of the enable at the decoder pin to 50% of the
wordline, and edges from 10% to 90%. The address delay runs from 50% of
the address source edge to the last of the old and new row selects that
crosses 50%. The worst of the seventeen pulses of each wordline type is
given below.

============================= ====== ======= ======= ======= ======= ======
Figure (ps)                   tt     ss_cold ff_hot  sf_cold fs_hot  limit
============================= ====== ======= ======= ======= ======= ======
enable rise to WWL rise       160    217     138     209     197
WWL rise time                 161    230     143     242     172     300 at tt
enable fall to WWL fall       198    289     159     270     217
WWL fall time                 101    115      98     103     133     300 at tt
enable rise to RWL rise       161    218     138     210     197
RWL rise time                 162    232     144     244     173     300 at tt
enable fall to RWL fall       198    289     159     270     217
RWL fall time                 102    116      98     104     135     300 at tt
address to row select         340    547     279     474     405     2000
============================= ====== ======= ======= ======= ======= ======

At every corner exactly the addressed wordline pulsed in each access cycle.
No wordline rose above 1.2 mV while it had to stay low, during address
changes, with HOLDB low, or with both enables low, against the limit of
0.2 * vdd.

5 Hold
======

In hold every wordline is low, each driver pull-up is off and each NAND3
stack is cut by HOLDB. The supply current of the whole decoder in that
state is given below. It was taken as the average of I(VDD) from 100 ns to
200 ns of a transient after the operating point, with HOLDB, WEN and REN
at 0 and address 5, gmin at 1e-15 and abstol at 1e-18. At gmin 1e-16 the
figures at tt, ff_hot and fs_hot move by less than 0.2%.

======== =================
Corner   I(VDD) in hold
======== =================
tt       0.11 nA
ff_hot   9.44 nA
fs_hot   7.15 nA
======== =================

At ff_hot addresses 0 and 15 give 9.26 nA and 9.62 nA.

6 Timing constraints
====================

The enable must fall before a new address reaches the row selects.
Otherwise the newly addressed row sees its SEL rise while the enable is
still high and its wordline glitches. The worst case is ff_hot, where the
address path is fastest. With both edges of 150 ps through 1 kOhm, the
address source may start to change up to 250 ps before the enable source
starts to fall (14 mV peak on the new row). At 300 ps the new WWL reached
1.24 V. WEN and REN must therefore start to fall no later than 250 ps after
the address pins start to change.

The address must be stable at the pins 547 ps (ss_cold) before the enable
rises, which leaves a wide margin within the 2 ns set-up of the pins.

7 Design issues
===============

The first cut had a 1 um enable pull-up in each NAND3. The wordline then
fell 247 ps after its enable at tt, against 153 ps for the rise, because
one HVT pull-up charged the 4 um driver gate. The enable pull-up was
widened to 2 um, which brought the fall delay to 198 ps at tt.

The transient at tt stopped with "timestep too small" at 150 ns, exactly
at the start of an REN edge, at the default reltol of 1e-3. Gear
integration at the default reltol did not help, and moving the edge by
3 ps did. With reltol set to 1e-4 the run completes at every corner, so
testbenches that contain the decoder set reltol=1e-4.
