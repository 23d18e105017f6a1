critail read access of the critical column
* ============================================================================
* column_read.sp    read access and read-zero margin of the critical column
* ============================================================================
* The whole macro runs, so the critical column sees its RWL driver, the
* phases of critail_ctrl and the other 15 columns on RWL and VG. Row 15
* stores all ones, so every column discharges its RBL at once; of two reads
* of it the second is measured, because it follows a real precharge pulse.
* A third read, of row 14, finds column 15 storing 0 while the other 15
* columns discharge and raise VG, and its RBL must stay above the sense
* stage's trip point. Column 15 is taken as the critical one, although the
* wordline wire is lumped.
*
* benches/column_read.py writes what changes between runs into the run
* folder and runs this deck there:
*   netlist.spice   the corner's models and the macro's netlists, the drawn
*                   column where the run has it, and crit_rbl and
*                   crit_sense_out, column 15's RBL and sense output copied
*                   to the top level by name (the drawn column's nets are flat)
*   cycles.spice    tstop, second_fall and zero_fall (.param, the falling
*                   clock edges of the measured reads), the pins' sources at
*                   the corner's vdd behind 1 kohm, the seeds of the stored
*                   words and the strobes r{read}_b{bit} of DOUT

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
+ i(vvdda) v(xdut.rwl15) v(xdut.rwl14) v(crit_rbl) v(crit_sense_out)
+ v(xdut.xarr.vg15) v(xdut.xarr.vg14)
* 0.1 ns steps at the edges, at most 1 ns in the quiet halves of a cycle
.tran 0.1n {tstop} 0 1n

* access: RWL of row 15 at vdd/2 to the sense output at vdd/2
.meas tran access trig v(xdut.rwl15) val={vdd/2} td={second_fall-1n} rise=1
+ targ v(crit_sense_out) val={vdd/2} td={second_fall-1n} rise=1
* VG of the row while all 16 columns discharge
.meas tran vg_max max v(xdut.xarr.vg15) from={second_fall} to={second_fall+10n}
* the stored 0 of row 14: lowest RBL, and VG while the other 15 discharge
.meas tran rbl_zero_min min v(crit_rbl) from={zero_fall} to={zero_fall+10n}
.meas tran vg_zero_max max v(xdut.xarr.vg14) from={zero_fall} to={zero_fall+10n}

* the waveforms stay in the run folder for the datasheet's read plot; the
* block quits, because in batch mode ngspice would run the analysis again
.control
run
set wr_vecnames
set wr_singlescale
wrdata column_read_wave.txt v(xdut.rwl15) v(xdut.rwl14) v(crit_sense_out) v(crit_rbl) v(xdut.xarr.vg15) v(xdut.xarr.vg14) v(dout15)
quit
.endc
.end
