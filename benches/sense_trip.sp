critail sense trip point
* ============================================================================
* sense_trip.sp    RBL at which the sense stage's output crosses vdd/2
* ============================================================================
* A DC sweep of RBL with the precharge off and the latch open. The
* extraction of the drawn stage adds only capacitance, so the schematic's DC
* trip point is the drawn stage's too. benches/column_read.py writes
* sense_netlist.spice (the corner's models and the sense stage's schematic
* netlist) into the run folder and runs this deck there.

.include sense_netlist.spice
.option num_threads=1

vvdda vdda 0 {vdd}
vvdd  vdd  0 {vdd}
vrbl  rbl  0 0
* precharge off (PCHB high), latch open (LE low, LEB high)
vpchb pchb 0 {vdd}
vle   le   0 0
vleb  leb  0 {vdd}
xsense rbl pchb le leb dout vdda vdd 0 critail_sense

.dc vrbl 0 {vdd} 1m
.meas dc trip when v(xsense.sense_out)={vdd/2} fall=1
.end
