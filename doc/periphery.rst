critail control, sense stage and write driver
=============================================

1 Design
--------

Three leaf cells surround the array. critail_ctrl derives the precharge pulse
and the access enables from clk, we, re and hold. One critail_sense per column
precharges RBL, senses it with a skewed inverter and holds the result in a
latch. One critail_wdrv per column drives the write bitline pair. All logic
runs on vdd. Only the RBL precharge pfet and the output stages of the write
driver sit on vdda, because they hold bitlines high in hold and their current
is part of the hold-leakage figure.

1.1 Control
~~~~~~~~~~~

PCHB is low when CLK and a delayed copy of CLK are both high, or when HOLD is
high. The delayed copy comes from the clock input inverter and three inverters
with L = 0.5 um, which give about 0.8 ns at tt. The precharge therefore starts
after LE has fallen and after the read wordline has turned off, and it ends
with the falling clock edge. CLK drives the pulse NAND directly, so the end of
the precharge is three gate delays after the falling edge. A 6 um inverter
drives the 16 precharge gates.

The enables take the inverted clock two stages later than the precharge path
(net clkb_late). REN therefore rises after PCHB at every corner, and the
row driver adds two more stages before RWL rises. WEN and WDEN share one NAND3
and have separate 9 um drivers. HOLDB has its own inverter on the HOLD pin.

The outputs follow the logic below, where clk_delayed is CLK after the delay
chain.

========  =============================================
Output    Function
========  =============================================
PCHB      NOT ((CLK AND clk_delayed) OR HOLD)
WEN       NOT CLK AND WE AND NOT HOLD
WDEN      NOT CLK AND WE AND NOT HOLD, own driver
REN       NOT CLK AND RE AND NOT HOLD
LE        NOT CLK AND RE
LEB       NOT LE
HOLDB     NOT HOLD
========  =============================================

1.2 Sense stage
~~~~~~~~~~~~~~~

A pfet_01v8 (W 1 um) from VDDA precharges RBL while PCHB is low. RBL drives a
skewed inverter with a strong pfet (W 2 um, L 0.15 um) and a weak nfet
(W 0.42 um, L 4 um), whose output SO rises when a stored 1 discharges RBL. SO
feeds a clocked inverter that is enabled while LE is high. A second clocked
inverter, enabled while LE is low, closes the loop, and an output inverter
drives DOUT, so DOUT equals SO and thus the stored bit.

The trip point of the skewed inverter is set by the pfet_01v8 threshold and
stays near 0.6 vdd at tt. A longer nfet moves it little (L 8 um gives
0.627 vdd at tt), and a wider pfet only loads RBL. At the cold corners the
trip point falls below 0.5 vdd. The read still takes 0.34 ns from RWL at
ss_cold, so the lower trip point costs little.

Note that the latch is transparent from the falling edge, while SO still shows
the precharged RBL. In a read of 1 that follows a read of 1, DOUT therefore
dips low for 0.15 ns at tt and 0.24 ns at ss_cold before the new value
arrives. With one read stack DOUT is valid 1.03 ns after the falling edge at
ss_cold, and it stays valid until the falling edge of the next read cycle.

1.3 Write driver
~~~~~~~~~~~~~~~~

The data are gated on vdd first. Two NAND2 gates and inverters form
wbl_pull = WDEN AND DIN and wblb_pull = WDEN AND NOT DIN. Each output stage is
an inverter on VDDA made of a pfet_01v8 (W 1 um) and two series nfet_01v8
(W 0.42 um) whose gates are both driven by the pull signal. WBL is therefore
NOT DIN and WBLB is DIN while WDEN is high, and both are at vdda otherwise.

While WDEN is low, both pull signals are low, so every path from VDDA to VSS
crosses two off nfets whatever DIN is. A NAND of WDEN and DIN as the output
stage would leave one of the two NANDs with a single off device. A single off
nfet_01v8 (W 1 um) leaks 6 times as much as two in series at ff_hot and
11 times as much at tt, from a DC operating point of both.

2 Ports
-------

The ports of critail_ctrl are listed below in netlist order.

=====  =========  ======================================================
Port   Direction  Function
=====  =========  ======================================================
CLK    in         50 MHz clock, high half precharges
WE     in         write request for the low half
RE     in         read request for the low half
HOLD   in         hold mode, changed only while CLK is high
PCHB   out        RBL precharge of 16 columns, active low
WEN    out        write wordline enable to 16 row drivers
REN    out        read wordline enable to 16 row drivers
WDEN   out        enable of 16 write drivers
LE     out        output latch enable, open in the low half of a read
LEB    out        complement of LE
HOLDB  out        NOT HOLD to 16 row drivers
VDD    supply     logic supply
VSS    ground
=====  =========  ======================================================

The ports of critail_sense are listed below in netlist order.

=====  =========  ======================================================
Port   Direction  Function
=====  =========  ======================================================
RBL    inout      read bitline of the column
PCHB   in         precharge, active low
LE     in         latch open while high
LEB    in         complement of LE
DOUT   out        read data, equal to the stored bit
VDDA   supply     precharge supply
VDD    supply     inverter and latch supply
VSS    ground
=====  =========  ======================================================

The ports of critail_wdrv are listed below in netlist order.

=====  =========  ======================================================
Port   Direction  Function
=====  =========  ======================================================
DIN    in         write data
WDEN   in         write enable
WBL    inout      write bitline, NOT DIN during a write
WBLB   inout      write bitline, DIN during a write
VDDA   supply     output stage supply
VDD    supply     gating logic supply
VSS    ground
=====  =========  ======================================================

3 Sizes
-------

The devices that set the timing and the leakage are listed below. The
schematics give the reason for every other size beside the device.

=========  ==================  ===========  ===========  ==========================================
Cell       Device              Type         W / L (um)   Reason
=========  ==================  ===========  ===========  ==========================================
ctrl       MN/MP_delay1..3     nfet, pfet   0.42 / 0.5   0.80 ns precharge delay at tt
ctrl       MN_pchb, MP_pchb    nfet, pfet   2, 4 / 0.15  16 precharge gates and 80 um of wire
ctrl       MN/MP_wen, _wden,   nfet, pfet   3, 6 / 0.15  16 row-driver or 32 write-driver inputs
           _ren                                          and 80 um of wire
sense      MP_precharge        pfet         1 / 0.15     RBL at 98% of vdda within 1.3 ns of the
                                                         PCHB fall at every corner
sense      MP_sense            pfet         2 / 0.15     strong side of the skewed inverter
sense      MN_sense            nfet         0.42 / 4     weak side, SO still resets within 3 ns
wdrv       MP_wbl, MP_wblb     pfet         1 / 0.15     bitline back at 90% 1.04 ns after CLK
                                                         rises at ss_cold
wdrv       MN_wbl(b)_top,      nfet         0.42 / 0.15  two off in series in hold, bitline falls
           _bottom                                       within 0.41 ns of WDEN
=========  ==================  ===========  ===========  ==========================================

4 Measured figures
------------------

4.1 Testbenches
~~~~~~~~~~~~~~~

The figures come from transient runs in ngspice-45 (one thread) of the
netlisted cells with the model includes of each corner. The testbenches were
plain decks outside the project. Every input came through 1 kOhm from a PWL
source with 150 ps edges at 50 MHz. Each output of critail_ctrl carried 12 fF
of wire besides its gate loads, or 50 fF where a testbench did not use it, and
each DOUT carried 10 fF.

The four testbenches contained the following.

- Control: critail_ctrl loaded by 16 critail_sense on PCHB, LE and LEB, by
  16 critail_wdrv on WDEN, and by the gates of 16 row drivers (nfet_01v8
  W 1.5 um and pfet_01v8_hvt W 2 um on each of WEN and REN, twice nfet_01v8
  W 1.5 um and pfet_01v8_hvt W 1 um on HOLDB). The cycles were idle, write,
  read, write, read and idle, then two cycles of hold with the clock stopped
  high, then idle and read.
- Sense: the same control and 15 other critail_sense as loads. RBL carried
  15 off nfet_01v8 drains (W 1 um), 8 fF of wire and one read stack of two
  nfet_01v8 (W 1 um, L 0.15 um) in series, the lower one gated by the stored
  bit. RWL came from REN through two inverters and carried 15 read-access
  gates and 12 fF. REN drove only these inverters, so RWL rose earlier than
  behind a loaded REN and the PCHB to RWL figure is pessimistic. Reads of 1,
  0, 1 and 0 alternated with writes and idle cycles.
- Write: the same control and 15 other critail_wdrv as loads. Each bitline
  carried 15 off access drains (nfet_01v8 W 0.5 um), 7.5 fF of wire and the
  access device of the selected cell, gated by a WWL from WEN, into a node
  held up by a pfet_01v8_hvt (W 0.42 um, L 1 um) with its gate at vss.
- Hold leakage: critail_ctrl in hold driving one critail_sense and two
  critail_wdrv (DIN at 0 and at 1), each on its own VDDA source. Bitlines
  carried capacitors only, so the current of the array's access devices is not
  included. The current was averaged from 150 to 200 ns of a transient after
  the operating point, with abstol 1e-18 and gmin at 1e-18 and 1e-19 S.

4.2 Control timing
~~~~~~~~~~~~~~~~~~

The control timing is listed below in ns, measured at 50% of vdd unless
stated.

=======================================  =====  =======  ======  =======  ======
Figure                                   tt     ss_cold  ff_hot  sf_cold  fs_hot
=======================================  =====  =======  ======  =======  ======
CLK rise to PCHB fall                    0.80   1.24     0.61    1.18     0.96
CLK fall to PCHB rise                    0.20   0.28     0.18    0.26     0.23
PCHB fall, 90% to 10%                    0.09   0.10     0.08    0.09     0.12
CLK fall to LE rise                      0.30   0.44     0.24    0.40     0.35
CLK rise to LE fall                      0.30   0.42     0.25    0.37     0.38
LE fall to PCHB fall                     0.50   0.82     0.37    0.81     0.58
CLK fall to REN rise                     0.34   0.48     0.27    0.44     0.39
PCHB rise to REN rise                    0.14   0.19     0.08    0.17     0.16
CLK fall to WEN rise                     0.38   0.53     0.30    0.48     0.44
CLK fall to WDEN rise                    0.33   0.47     0.26    0.42     0.39
CLK rise to WDEN fall                    0.36   0.51     0.29    0.46     0.43
HOLD rise to HOLDB fall                  0.19   0.21     0.17    0.18     0.25
=======================================  =====  =======  ======  =======  ======

In hold PCHB stayed below 1 mV and WEN, REN and LE below 1.5 mV at every
corner. After HOLD fell with CLK high, PCHB stayed low until CLK fell, and the
next precharge started 0.80 ns after the rising edge at tt.

4.3 Sense stage
~~~~~~~~~~~~~~~

The sense figures are listed below in ns unless stated.

=======================================  =====  =======  ======  =======  ======
Figure                                   tt     ss_cold  ff_hot  sf_cold  fs_hot
=======================================  =====  =======  ======  =======  ======
RWL 50% to SO 50%                        0.23   0.34     0.18    0.27     0.30
RBL 50% to SO 50%                        0.09   0.15     0.05    0.13     0.08
CLK fall to DOUT 50%, read of 1          0.69   1.03     0.58    0.82     0.91
PCHB rise to RWL rise, both at 50%       0.13   0.19     0.10    0.16     0.17
CLK rise to RBL at 98% of vdda           1.52   2.28     1.19    2.48     1.71
CLK rise to SO below 10% of vdd          2.21   2.93     1.97    2.64     2.92
RBL droop in a read of 0 (mV)            17     18       13      10       20
DOUT droop in a write after a 1 (mV)     1.4    1.8      1.0     1.3      1.1
DOUT rise in a write after a 0 (mV)      0.9    0.6      0.9     0.6      1.0
Trip point (fraction of vdd)             0.60   0.49     0.75    0.46     0.72
=======================================  =====  =======  ======  =======  ======

RBL was at vdda within 0.1 mV when CLK fell at every corner. At the rising
edge RWL was below 10% of vdd 0.33 ns (tt), 0.59 ns (ss_cold) and 0.22 ns
(ff_hot) before PCHB fell below 90% of vdd. DOUT rose from
10% to 90% in 0.14 ns at tt and 0.19 ns at ss_cold. The trip point comes from
a DC sweep of RBL on the cell netlist with PCHB high.

4.4 Write driver
~~~~~~~~~~~~~~~~

The write-bitline figures are listed below in ns unless stated. WBLB gave the
same figures as WBL within 1 ps.

=======================================  =====  =======  ======  =======  ======
Figure                                   tt     ss_cold  ff_hot  sf_cold  fs_hot
=======================================  =====  =======  ======  =======  ======
WDEN 50% to WBL 50%                      0.27   0.40     0.20    0.26     0.41
CLK fall to WBL 50%                      0.60   0.87     0.47    0.68     0.81
WBL fall, 90% to 10%                     0.41   0.51     0.37    0.31     0.71
WBL low level against the pull-up (mV)   53     26       86      20       66
CLK rise to WBL at 90% of vdda           0.70   1.04     0.55    0.96     0.80
=======================================  =====  =======  ======  =======  ======

4.5 Hold leakage from VDDA
~~~~~~~~~~~~~~~~~~~~~~~~~~

The VDDA current of one cell in hold is listed below. The tt, ff_hot and
fs_hot figures of critail_wdrv moved by less than 0.2% when gmin was divided
by 10, and the other figures are at the solver floor. DIN at 0 or 1 made no
difference. At ss_cold the operating point with gmin at 1e-18 S failed over to
the transient operating point of ngspice. Runs with gmin at 1e-17 and 1e-16 S
converged there and gave below 0.4 fA for both cells.

=============  ========  ========  ========  ========  ========
Cell           tt        ss_cold   ff_hot    sf_cold   fs_hot
=============  ========  ========  ========  ========  ========
critail_sense  < 0.1 fA  < 2 fA    < 0.1 fA  < 2 fA    < 2 fA
critail_wdrv   6.9 fA    < 1 fA    12.7 pA   < 1 fA    3.6 pA
=============  ========  ========  ========  ========  ========

The sense cell draws nothing measurable because its precharge pfet is on and
RBL only feeds gates. The 16 write drivers draw 0.20 nA at ff_hot and 0.11 pA
at tt. They stay within 5% of the gated array leakage as long as the array
draws at least 4.1 nA at ff_hot (16 pA per bit) and 2.2 pA at tt (8.6 fA per
bit).

5 Design changes during sizing
------------------------------

The following problems were met while sizing, each with its cause and fix.

- The first delay chain used L = 1 um and started the precharge 1.81 ns after
  the rising edge at tt, outside the 0.5 to 1 ns window. L = 0.5 um gives
  0.80 ns.
- With the enables taken from the clock input inverter, REN rose only 36 ps
  after PCHB at tt, so the precharge pfets were still partly on as RWL rose.
  The enables now take the clock two inverters later, which gives 135 ps at tt
  and at least 84 ps at every corner.
- A trip point of 0.7 vdd was the aim for the skewed inverter. The pfet_01v8
  threshold limits it to about 0.63 vdd at tt whatever the nfet, so 0.60 vdd
  was kept with a 4 um nfet.
- The first write-driver stack used nfets of W 0.65 um and drew 21 fA at tt in
  hold. W 0.42 um cuts this to 6.9 fA, and the bitline still falls within
  0.41 ns of WDEN at every corner.

6 Open items
------------

- These cells have no signoff bench yet. The testbenches of section 4.1 were
  not committed.
- The row-driver input loads follow the critail_rowdrv schematic at the time
  of the runs. All wire loads are estimates at 0.15 fF/um.
- Whether the write drivers meet the 5% share of the hold leakage depends on
  the gated array leakage, which section 4.5 turns into a minimum per bit.
