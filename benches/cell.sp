* critail one-cell write, read and dummy read
* ============================================================================
* cell.sp    one row of two cells through the real periphery
* ============================================================================

.include netlist/critail_tail.sp
.option num_threads=1

* ---------------------------------------------------------------- supplies
vvdda vdda 0 {vdd}
vvdd  vdd  0 {vdd}

* ---------------------------------------------------------------- pins
* cycles: write, read, idle, write, read, idle, dummy read
* clk at 50 MHz, high first, and we and re change 1 ns after each rising edge
vclk clk_src 0 pulse({vdd} 0 10n 150p 150p 9.85n 20n)
rclk clk_src clk 1k
vwe  we_src  0 pwl(0 {vdd} 21n {vdd} 21.15n 0 61n 0 61.15n {vdd} 81n {vdd} 81.15n 0)
rwe  we_src  we 1k
vre  re_src  0 pwl(0 0 21n 0 21.15n {vdd} 41n {vdd} 41.15n 0 81n 0 81.15n {vdd} 101n {vdd} 101.15n 0)
rre  re_src  re 1k
* column 0 writes 1 then 0, column 1 the opposite
vdin din_src 0 pwl(0 {vdd} 61n {vdd} 61.15n 0)
rdin din_src din 1k
vdinb dinb_src 0 pwl(0 0 61n 0 61.15n {vdd})
rdinb dinb_src dinb 1k
vhold hold_src 0 0
rhold hold_src hold 1k
vsel sel_src 0 {vdd}
rsel sel_src sel 1k
* dummy read: WEN alone raised in cycle 6 with the write drivers idle
vdummy dummy_src 0 pwl(0 0 130n 0 130.15n {vdd} 139n {vdd} 139.15n 0)
rdummy dummy_src dummy 1k

* ---------------------------------------------------------------- blocks
xctrl clk we re hold pchb wen ren wden le leb holdb vdd 0 critail_ctrl
* the row's enables: control's, or the bench's dummy-read pulse
xrow sel sel wen ren holdb wwl rwl vdd 0 critail_rowdrv
xdummy sel sel dummy 0 holdb wwl2 rwl2 vdd 0 critail_rowdrv
xw0 din  wden wbl0 wblb0 vdda vdd 0 critail_wdrv
xw1 dinb wden wbl1 wblb1 vdda vdd 0 critail_wdrv
xs0 rbl0 pchb le leb dout0 vdda vdd 0 critail_sense
xs1 rbl1 pchb le leb dout1 vdda vdd 0 critail_sense
xc0 wwl rwl wbl0 wblb0 rbl0 vg vdda 0 critail_bitcell
xc1 wwl rwl wbl1 wblb1 rbl1 vg vdda 0 critail_bitcell
* the dummy-read row: a cell of each state on idle write bitlines
xd0 wwl2 rwl2 wbl0 wblb0 rbl0 vg vdda 0 critail_bitcell
xd1 wwl2 rwl2 wbl1 wblb1 rbl1 vg vdda 0 critail_bitcell
xtail vg vdd 0 critail_tail
cd0 dout0 0 10f
cd1 dout1 0 10f

* column 0 starts at 0 and column 1 at 1, so the first write flips both
.nodeset v(xc0.qb)=0 v(xc0.q)={vdd} v(xc1.qb)={vdd} v(xc1.q)=0
.nodeset v(xd0.qb)=0 v(xd0.q)={vdd} v(xd1.qb)={vdd} v(xd1.q)=0

.tran 10p 160n 0 0.1n

* ---------------------------------------------------------------- figures
* read of cycle 1 (after write 1/0), read of cycle 4 (after write 0/1)
.meas tran d0_first  find v(dout0) at=39.5n
.meas tran d1_first  find v(dout1) at=39.5n
.meas tran d0_second find v(dout0) at=99.5n
.meas tran d1_second find v(dout1) at=99.5n
.meas tran errors param='(d0_first < vdd/2) + (d1_first > vdd/2) + (d0_second > vdd/2) + (d1_second < vdd/2)'
.meas tran wwl_dummy max v(wwl2) from=130n to=140n
.meas tran xd0_end find v(xd0.qb) at=155n
.meas tran xd0_endq find v(xd0.q) at=155n
.meas tran xd1_end find v(xd1.qb) at=155n
.meas tran xd1_endq find v(xd1.q) at=155n
.meas tran dummy_flips param='(xd0_end > xd0_endq) + (xd1_end < xd1_endq)'
.end
