critail supply power, alternating writes and reads of changing data at 50 MHz
* ============================================================================
* power.sp    supply power of the whole macro, writes and reads
* ============================================================================
* The macro starts from the checkerboard at code 15 with hold low. After an
* idle cycle come eight pairs of cycles, each a write of a 16-bit LFSR word
* to a row and a read of that row in the next cycle. The average currents
* from vdda and vdd over the pairs give the supply power, and DOUT of each
* read is found just before the latch closes.
*
* benches/power.py writes what changes between runs into the run folder and
* runs this deck there:
*   netlist.spice   the corner's models and the macro's netlists
*   cycles.spice    tstop, pairs_start and pairs_end (.param), the pins'
*                   sources at the corner's vdd behind 1 kohm, the seeds of
*                   the start words and the strobes r{read}_b{bit} of DOUT

.include netlist.spice
* KLU halves the time of a run of the whole macro
.option num_threads=1 klu

* ============================================================================
* the macro, its supplies and its loads
* ============================================================================
xdut clk a0 a1 a2 a3 we re
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ hold code0 code1 code2 code3 vdda vdd 0 critail
vvdda vdda 0 {vdd}
vvdd  vdd  0 {vdd}
* 10 fF on each DOUT, as in every bench of the whole macro
cdout0  dout0  0 10f
cdout1  dout1  0 10f
cdout2  dout2  0 10f
cdout3  dout3  0 10f
cdout4  dout4  0 10f
cdout5  dout5  0 10f
cdout6  dout6  0 10f
cdout7  dout7  0 10f
cdout8  dout8  0 10f
cdout9  dout9  0 10f
cdout10 dout10 0 10f
cdout11 dout11 0 10f
cdout12 dout12 0 10f
cdout13 dout13 0 10f
cdout14 dout14 0 10f
cdout15 dout15 0 10f

* ============================================================================
* cycles and analysis
* ============================================================================
.include cycles.spice
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ i(vvdda) i(vvdd)
* 0.1 ns steps at the edges, at most 1 ns in the quiet halves of a cycle
.tran 0.1n {tstop} 0 1n

* supply currents over the pairs (negative: into the supplies' + pins)
.meas tran ivdda avg i(vvdda) from={pairs_start} to={pairs_end}
.meas tran ivdd  avg i(vvdd)  from={pairs_start} to={pairs_end}
.end
