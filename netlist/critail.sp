* ============================================================================
* critail.sp        critail macro top level
* ============================================================================

.subckt critail CLK A0 A1 A2 A3 WE RE
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ HOLD CODE0 CODE1 CODE2 CODE3 VDDA VDD VSS

* ---------------------------------------------------------------- control
xctrl CLK WE RE HOLD PCHB WEN REN WDEN LE LEB HOLDB VDD VSS critail_ctrl

* ---------------------------------------------------------------- row decoder
xdec A0 A1 A2 A3 WEN REN HOLDB
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDD VSS critail_decoder

* ---------------------------------------------------------------- hold bias
xbias CODE0 CODE1 CODE2 CODE3 HOLD HS VDD VSS critail_holdbias

* ---------------------------------------------------------------- array
xarr WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ HS DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ WDEN PCHB LE LEB VDDA VDD VSS critail_array

* ---------------------------------------------------------------- wire loads
* enables and HOLDB run along the decoder's 83 um height (16 drawn rows)
cwwen   WEN   VSS 12.4f
cwren   REN   VSS 12.4f
cwholdb HOLDB VSS 12.4f
.ends critail
