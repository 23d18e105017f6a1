v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
critail_ctrl.sch    clock phases and enables of the macro
============================================================} -240 -260 0 0 0.3 0.3 {}
C {ipin.sym} -240 180 0 0 {name=p1 lab=CLK}
C {ipin.sym} -240 1960 0 0 {name=p2 lab=WE}
C {ipin.sym} -240 2880 0 0 {name=p3 lab=RE}
C {ipin.sym} -240 740 0 0 {name=p4 lab=HOLD}
C {opin.sym} 2320 1300 0 0 {name=p5 lab=PCHB}
C {opin.sym} 2320 1960 0 0 {name=p6 lab=WEN}
C {opin.sym} 2320 2880 0 0 {name=p7 lab=REN}
C {opin.sym} 2320 2320 0 0 {name=p8 lab=WDEN}
C {opin.sym} 2320 3640 0 0 {name=p9 lab=LE}
C {opin.sym} 2320 4000 0 0 {name=p10 lab=LEB}
C {opin.sym} 2320 740 0 0 {name=p11 lab=HOLDB}
C {iopin.sym} -240 0 2 0 {name=p12 lab=VDD}
C {iopin.sym} -240 340 2 0 {name=p13 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 100 100 0 0 {name=MP_clkb W=1.3 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 260 0 0 {name=MN_clkb W=0.65 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 420 100 0 0 {name=MP_clk_buf W=0.84 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 420 260 0 0 {name=MN_clk_buf W=0.42 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 740 100 0 0 {name=MP_clkb_late W=2 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 740 260 0 0 {name=MN_clkb_late W=1 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 660 0 0 {name=MP_holdb W=0.84 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 820 0 0 {name=MN_holdb W=0.42 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 760 660 0 0 {name=MP_holdb_out W=3 L=0.15 nf=2 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 760 820 0 0 {name=MN_holdb_out W=1.5 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 1220 0 0 {name=MP_delay1 W=0.42 L=0.5 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 100 1380 0 0 {name=MN_delay1 W=0.42 L=0.5 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 300 1220 0 0 {name=MP_delay2 W=0.42 L=0.5 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 300 1380 0 0 {name=MN_delay2 W=0.42 L=0.5 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 500 1220 0 0 {name=MP_delay3 W=0.42 L=0.5 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 500 1380 0 0 {name=MN_delay3 W=0.42 L=0.5 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 840 1220 0 0 {name=MP_pulse_b W=1 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1040 1220 0 0 {name=MP_pulse_a W=1 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 1380 0 0 {name=MN_pulse_a W=1 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 1480 0 0 {name=MN_pulse_b W=1 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 1220 0 0 {name=MP_pre_a W=1 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1640 1220 0 0 {name=MP_pre_b W=1 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 1380 0 0 {name=MN_pre_a W=1 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1640 1480 0 0 {name=MN_pre_b W=1 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1980 1220 0 0 {name=MP_pchb W=4 L=0.15 nf=2 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 1380 0 0 {name=MN_pchb W=2 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 1880 0 0 {name=MP_wen_b W=1.5 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 340 1880 0 0 {name=MP_wen_a W=1.5 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 580 1880 0 0 {name=MP_wen_c W=1.5 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 580 2040 0 0 {name=MN_wen_a W=2 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 580 2140 0 0 {name=MN_wen_b W=2 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 580 2240 0 0 {name=MN_wen_c W=2 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1980 1880 0 0 {name=MP_wen W=6 L=0.15 nf=2 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 2040 0 0 {name=MN_wen W=3 L=0.15 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1980 2240 0 0 {name=MP_wden W=6 L=0.15 nf=2 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 2400 0 0 {name=MN_wden W=3 L=0.15 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 2800 0 0 {name=MP_ren_b W=1.5 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 340 2800 0 0 {name=MP_ren_a W=1.5 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 580 2800 0 0 {name=MP_ren_c W=1.5 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 580 2960 0 0 {name=MN_ren_a W=2 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 580 3060 0 0 {name=MN_ren_b W=2 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 580 3160 0 0 {name=MN_ren_c W=2 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1980 2800 0 0 {name=MP_ren W=6 L=0.15 nf=2 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 2960 0 0 {name=MN_ren W=3 L=0.15 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 100 3560 0 0 {name=MP_le_a W=1 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 340 3560 0 0 {name=MP_le_b W=1 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 340 3720 0 0 {name=MN_le_a W=1 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 340 3820 0 0 {name=MN_le_b W=1 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1980 3560 0 0 {name=MP_le W=2 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 3720 0 0 {name=MN_le W=1 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1660 3920 0 0 {name=MP_leb_pre W=0.84 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1660 4080 0 0 {name=MN_leb_pre W=0.42 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1980 3920 0 0 {name=MP_leb W=2 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 4080 0 0 {name=MN_leb W=1 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -240 180 60 180 {lab=CLK}
N 120 0 120 70 {lab=VDD}
N 120 290 120 340 {lab=VSS}
N 120 130 120 180 {lab=clkb}
N 120 180 120 230 {lab=clkb}
N 60 100 60 180 {lab=CLK}
N 60 180 60 260 {lab=CLK}
N 60 100 80 100 {lab=CLK}
N 60 260 80 260 {lab=CLK}
N 120 180 380 180 {lab=clkb}
N 440 0 440 70 {lab=VDD}
N 440 290 440 340 {lab=VSS}
N 440 130 440 180 {lab=clk_buf}
N 440 180 440 230 {lab=clk_buf}
N 380 100 380 180 {lab=clkb}
N 380 180 380 260 {lab=clkb}
N 380 100 400 100 {lab=clkb}
N 380 260 400 260 {lab=clkb}
N 440 180 700 180 {lab=clk_buf}
N 760 0 760 70 {lab=VDD}
N 760 290 760 340 {lab=VSS}
N 760 130 760 180 {lab=clkb_late}
N 760 180 760 230 {lab=clkb_late}
N 700 100 700 180 {lab=clk_buf}
N 700 180 700 260 {lab=clk_buf}
N 700 100 720 100 {lab=clk_buf}
N 700 260 720 260 {lab=clk_buf}
N 760 180 1000 180 {lab=clkb_late}
N -240 0 120 0 {lab=VDD}
N 120 0 440 0 {lab=VDD}
N 440 0 760 0 {lab=VDD}
N -240 340 120 340 {lab=VSS}
N 120 340 440 340 {lab=VSS}
N 440 340 760 340 {lab=VSS}
N -240 740 60 740 {lab=HOLD}
N 120 560 120 630 {lab=VDD}
N 120 850 120 900 {lab=VSS}
N 120 690 120 740 {lab=holdb_local}
N 120 740 120 790 {lab=holdb_local}
N 60 660 60 740 {lab=HOLD}
N 60 740 60 820 {lab=HOLD}
N 60 660 80 660 {lab=HOLD}
N 60 820 80 820 {lab=HOLD}
N 120 740 360 740 {lab=holdb_local}
N 680 740 720 740 {lab=HOLD}
N 780 560 780 630 {lab=VDD}
N 780 850 780 900 {lab=VSS}
N 780 690 780 740 {lab=HOLDB}
N 780 740 780 790 {lab=HOLDB}
N 720 660 720 740 {lab=HOLD}
N 720 740 720 820 {lab=HOLD}
N 720 660 740 660 {lab=HOLD}
N 720 820 740 820 {lab=HOLD}
N 780 740 2320 740 {lab=HOLDB}
N -240 560 120 560 {lab=VDD}
N 120 560 780 560 {lab=VDD}
N -240 900 120 900 {lab=VSS}
N 120 900 780 900 {lab=VSS}
N 0 1300 60 1300 {lab=clkb}
N 120 1120 120 1190 {lab=VDD}
N 120 1410 120 1560 {lab=VSS}
N 120 1250 120 1300 {lab=delay1}
N 120 1300 120 1350 {lab=delay1}
N 60 1220 60 1300 {lab=clkb}
N 60 1300 60 1380 {lab=clkb}
N 60 1220 80 1220 {lab=clkb}
N 60 1380 80 1380 {lab=clkb}
N 120 1300 260 1300 {lab=delay1}
N 320 1120 320 1190 {lab=VDD}
N 320 1410 320 1560 {lab=VSS}
N 320 1250 320 1300 {lab=delay2}
N 320 1300 320 1350 {lab=delay2}
N 260 1220 260 1300 {lab=delay1}
N 260 1300 260 1380 {lab=delay1}
N 260 1220 280 1220 {lab=delay1}
N 260 1380 280 1380 {lab=delay1}
N 320 1300 460 1300 {lab=delay2}
N 520 1120 520 1190 {lab=VDD}
N 520 1410 520 1560 {lab=VSS}
N 520 1250 520 1300 {lab=clk_delayed}
N 520 1300 520 1350 {lab=clk_delayed}
N 460 1220 460 1300 {lab=delay2}
N 460 1300 460 1380 {lab=delay2}
N 460 1220 480 1220 {lab=delay2}
N 460 1380 480 1380 {lab=delay2}
N 520 1300 800 1300 {lab=clk_delayed}
N 800 1220 800 1300 {lab=clk_delayed}
N 800 1300 800 1480 {lab=clk_delayed}
N 800 1480 1020 1480 {lab=clk_delayed}
N 800 1220 820 1220 {lab=clk_delayed}
N 860 1120 860 1190 {lab=VDD}
N 1060 1120 1060 1190 {lab=VDD}
N 860 1250 860 1300 {lab=pulse_n}
N 860 1300 1060 1300 {lab=pulse_n}
N 1060 1250 1060 1300 {lab=pulse_n}
N 1060 1300 1060 1350 {lab=pulse_n}
N 1060 1410 1060 1450 {lab=pulse_mid}
N 1060 1510 1060 1560 {lab=VSS}
N 1060 1300 1360 1300 {lab=pulse_n}
N 1360 1220 1360 1300 {lab=pulse_n}
N 1360 1300 1360 1380 {lab=pulse_n}
N 1360 1380 1620 1380 {lab=pulse_n}
N 1360 1220 1380 1220 {lab=pulse_n}
N 1420 1120 1420 1190 {lab=VDD}
N 1660 1120 1660 1190 {lab=VDD}
N 1420 1250 1420 1300 {lab=precharge}
N 1420 1300 1660 1300 {lab=precharge}
N 1660 1250 1660 1300 {lab=precharge}
N 1660 1300 1660 1350 {lab=precharge}
N 1660 1410 1660 1450 {lab=pre_mid}
N 1660 1510 1660 1560 {lab=VSS}
N 1660 1300 1940 1300 {lab=precharge}
N 2000 1120 2000 1190 {lab=VDD}
N 2000 1410 2000 1560 {lab=VSS}
N 2000 1250 2000 1300 {lab=PCHB}
N 2000 1300 2000 1350 {lab=PCHB}
N 1940 1220 1940 1300 {lab=precharge}
N 1940 1300 1940 1380 {lab=precharge}
N 1940 1220 1960 1220 {lab=precharge}
N 1940 1380 1960 1380 {lab=precharge}
N 2000 1300 2320 1300 {lab=PCHB}
N -240 1120 120 1120 {lab=VDD}
N 120 1120 320 1120 {lab=VDD}
N 320 1120 520 1120 {lab=VDD}
N 520 1120 860 1120 {lab=VDD}
N 860 1120 1060 1120 {lab=VDD}
N 1060 1120 1420 1120 {lab=VDD}
N 1420 1120 1660 1120 {lab=VDD}
N 1660 1120 2000 1120 {lab=VDD}
N -240 1560 120 1560 {lab=VSS}
N 120 1560 320 1560 {lab=VSS}
N 320 1560 520 1560 {lab=VSS}
N 520 1560 1060 1560 {lab=VSS}
N 1060 1560 1660 1560 {lab=VSS}
N 1660 1560 2000 1560 {lab=VSS}
N -240 1960 60 1960 {lab=WE}
N 60 1880 60 1960 {lab=WE}
N 60 1960 60 2140 {lab=WE}
N 60 2140 560 2140 {lab=WE}
N 60 1880 80 1880 {lab=WE}
N 120 1780 120 1850 {lab=VDD}
N 360 1780 360 1850 {lab=VDD}
N 600 1780 600 1850 {lab=VDD}
N 120 1910 120 1960 {lab=wen_n}
N 120 1960 360 1960 {lab=wen_n}
N 360 1960 600 1960 {lab=wen_n}
N 360 1910 360 1960 {lab=wen_n}
N 600 1910 600 1960 {lab=wen_n}
N 600 1960 600 2010 {lab=wen_n}
N 600 2070 600 2110 {lab=wen_mid1}
N 600 2170 600 2210 {lab=wen_mid2}
N 600 2270 600 2480 {lab=VSS}
N 600 1960 1940 1960 {lab=wen_n}
N 1940 1880 1940 1960 {lab=wen_n}
N 1940 1960 1940 2040 {lab=wen_n}
N 1940 2040 1940 2240 {lab=wen_n}
N 1940 2240 1940 2400 {lab=wen_n}
N 1940 1880 1960 1880 {lab=wen_n}
N 1940 2040 1960 2040 {lab=wen_n}
N 1940 2240 1960 2240 {lab=wen_n}
N 1940 2400 1960 2400 {lab=wen_n}
N 2000 1780 2000 1850 {lab=VDD}
N 2000 1910 2000 1960 {lab=WEN}
N 2000 1960 2000 2010 {lab=WEN}
N 2000 2070 2000 2110 {lab=VSS}
N 2000 2180 2000 2210 {lab=VDD}
N 2000 2270 2000 2320 {lab=WDEN}
N 2000 2320 2000 2370 {lab=WDEN}
N 2000 2430 2000 2480 {lab=VSS}
N 2000 1960 2320 1960 {lab=WEN}
N 2000 2320 2320 2320 {lab=WDEN}
N -240 1780 120 1780 {lab=VDD}
N 120 1780 360 1780 {lab=VDD}
N 360 1780 600 1780 {lab=VDD}
N 600 1780 2000 1780 {lab=VDD}
N -240 2480 600 2480 {lab=VSS}
N 600 2480 2000 2480 {lab=VSS}
N -240 2880 60 2880 {lab=RE}
N 60 2800 60 2880 {lab=RE}
N 60 2880 60 3060 {lab=RE}
N 60 3060 560 3060 {lab=RE}
N 60 2800 80 2800 {lab=RE}
N 120 2700 120 2770 {lab=VDD}
N 360 2700 360 2770 {lab=VDD}
N 600 2700 600 2770 {lab=VDD}
N 120 2830 120 2880 {lab=ren_n}
N 120 2880 360 2880 {lab=ren_n}
N 360 2880 600 2880 {lab=ren_n}
N 360 2830 360 2880 {lab=ren_n}
N 600 2830 600 2880 {lab=ren_n}
N 600 2880 600 2930 {lab=ren_n}
N 600 2990 600 3030 {lab=ren_mid1}
N 600 3090 600 3130 {lab=ren_mid2}
N 600 3190 600 3240 {lab=VSS}
N 600 2880 1940 2880 {lab=ren_n}
N 2000 2700 2000 2770 {lab=VDD}
N 2000 2990 2000 3240 {lab=VSS}
N 2000 2830 2000 2880 {lab=REN}
N 2000 2880 2000 2930 {lab=REN}
N 1940 2800 1940 2880 {lab=ren_n}
N 1940 2880 1940 2960 {lab=ren_n}
N 1940 2800 1960 2800 {lab=ren_n}
N 1940 2960 1960 2960 {lab=ren_n}
N 2000 2880 2320 2880 {lab=REN}
N -240 2700 120 2700 {lab=VDD}
N 120 2700 360 2700 {lab=VDD}
N 360 2700 600 2700 {lab=VDD}
N 600 2700 2000 2700 {lab=VDD}
N -240 3240 600 3240 {lab=VSS}
N 600 3240 2000 3240 {lab=VSS}
N 120 3460 120 3530 {lab=VDD}
N 360 3460 360 3530 {lab=VDD}
N 120 3590 120 3640 {lab=le_n}
N 120 3640 360 3640 {lab=le_n}
N 360 3590 360 3640 {lab=le_n}
N 360 3640 360 3690 {lab=le_n}
N 360 3750 360 3790 {lab=le_mid}
N 360 3850 360 4160 {lab=VSS}
N 360 3640 1620 3640 {lab=le_n}
N 1620 3640 1940 3640 {lab=le_n}
N 2000 3460 2000 3530 {lab=VDD}
N 2000 3590 2000 3640 {lab=LE}
N 2000 3640 2000 3690 {lab=LE}
N 1940 3560 1940 3640 {lab=le_n}
N 1940 3640 1940 3720 {lab=le_n}
N 1940 3560 1960 3560 {lab=le_n}
N 1940 3720 1960 3720 {lab=le_n}
N 2000 3750 2000 3790 {lab=VSS}
N 2000 3640 2320 3640 {lab=LE}
N 1620 3640 1620 3920 {lab=le_n}
N 1680 4110 1680 4160 {lab=VSS}
N 1680 3950 1680 4000 {lab=leb_pre}
N 1680 4000 1680 4050 {lab=leb_pre}
N 1620 3920 1620 4000 {lab=le_n}
N 1620 4000 1620 4080 {lab=le_n}
N 1620 3920 1640 3920 {lab=le_n}
N 1620 4080 1640 4080 {lab=le_n}
N 1680 4000 1940 4000 {lab=leb_pre}
N 2000 4110 2000 4160 {lab=VSS}
N 2000 3950 2000 4000 {lab=LEB}
N 2000 4000 2000 4050 {lab=LEB}
N 1940 3920 1940 4000 {lab=leb_pre}
N 1940 4000 1940 4080 {lab=leb_pre}
N 1940 3920 1960 3920 {lab=leb_pre}
N 1940 4080 1960 4080 {lab=leb_pre}
N 1680 3860 2000 3860 {lab=VDD}
N 1680 3860 1680 3890 {lab=VDD}
N 2000 3860 2000 3890 {lab=VDD}
N 2000 4000 2320 4000 {lab=LEB}
N -240 3460 120 3460 {lab=VDD}
N 120 3460 360 3460 {lab=VDD}
N 360 3460 2000 3460 {lab=VDD}
N -240 4160 360 4160 {lab=VSS}
N 360 4160 1680 4160 {lab=VSS}
N 1680 4160 2000 4160 {lab=VSS}
C {lab_wire.sym} 300 180 0 0 {name=l1 lab=clkb}
C {lab_wire.sym} 620 180 0 0 {name=l2 lab=clk_buf}
C {lab_pin.sym} 1000 180 0 1 {name=l3 lab=clkb_late}
C {lab_pin.sym} 360 740 0 1 {name=l4 lab=holdb_local}
C {lab_pin.sym} 680 740 0 0 {name=l5 lab=HOLD}
C {lab_pin.sym} -240 560 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -240 900 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 0 1300 0 0 {name=l8 lab=clkb}
C {lab_wire.sym} 220 1300 0 0 {name=l9 lab=delay1}
C {lab_wire.sym} 420 1300 0 0 {name=l10 lab=delay2}
C {lab_wire.sym} 740 1300 0 0 {name=l11 lab=clk_delayed}
C {lab_pin.sym} 1020 1220 0 0 {name=l12 lab=CLK}
C {lab_pin.sym} 1020 1380 0 0 {name=l13 lab=CLK}
C {lab_wire.sym} 1060 1440 0 1 {name=l14 lab=pulse_mid}
C {lab_wire.sym} 1300 1300 0 0 {name=l15 lab=pulse_n}
C {lab_pin.sym} 1620 1220 0 0 {name=l16 lab=holdb_local}
C {lab_pin.sym} 1620 1480 0 0 {name=l17 lab=holdb_local}
C {lab_wire.sym} 1660 1440 0 1 {name=l18 lab=pre_mid}
C {lab_wire.sym} 1920 1300 0 0 {name=l19 lab=precharge}
C {lab_pin.sym} -240 1120 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} -240 1560 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 320 1880 0 0 {name=l22 lab=clkb_late}
C {lab_pin.sym} 560 2040 0 0 {name=l23 lab=clkb_late}
C {lab_pin.sym} 560 1880 0 0 {name=l24 lab=holdb_local}
C {lab_pin.sym} 560 2240 0 0 {name=l25 lab=holdb_local}
C {lab_wire.sym} 600 2100 0 1 {name=l26 lab=wen_mid1}
C {lab_wire.sym} 600 2200 0 1 {name=l27 lab=wen_mid2}
C {lab_wire.sym} 900 1960 0 0 {name=l28 lab=wen_n}
C {lab_pin.sym} 2000 2110 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2000 2180 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -240 1780 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -240 2480 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 320 2800 0 0 {name=l33 lab=clkb_late}
C {lab_pin.sym} 560 2960 0 0 {name=l34 lab=clkb_late}
C {lab_pin.sym} 560 2800 0 0 {name=l35 lab=holdb_local}
C {lab_pin.sym} 560 3160 0 0 {name=l36 lab=holdb_local}
C {lab_wire.sym} 600 3020 0 1 {name=l37 lab=ren_mid1}
C {lab_wire.sym} 600 3120 0 1 {name=l38 lab=ren_mid2}
C {lab_wire.sym} 900 2880 0 0 {name=l39 lab=ren_n}
C {lab_pin.sym} -240 2700 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} -240 3240 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 80 3560 0 0 {name=l42 lab=clkb_late}
C {lab_pin.sym} 320 3720 0 0 {name=l43 lab=clkb_late}
C {lab_pin.sym} 320 3560 0 0 {name=l44 lab=RE}
C {lab_pin.sym} 320 3820 0 0 {name=l45 lab=RE}
C {lab_wire.sym} 360 3780 0 1 {name=l46 lab=le_mid}
C {lab_wire.sym} 900 3640 0 0 {name=l47 lab=le_n}
C {lab_pin.sym} 2000 3790 0 1 {name=l48 lab=VSS}
C {lab_wire.sym} 1880 4000 0 0 {name=l49 lab=leb_pre}
C {lab_pin.sym} 1680 3860 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} -240 3460 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} -240 4160 0 0 {name=l52 lab=VSS}
T {clock input} -80 -62 0 0 0.3 0.3 {}
L 4 -80 -30 1000 -30 {}
T {twice the nfet
for equal edges} 220 85 0 0 0.2 0.2 {}
T {two small gates,
light pin load} 220 245 0 0 0.2 0.2 {}
T {both minimum,
one inverter load} 540 85 0 0 0.2 0.2 {}
T {both feed three
gates of the enables} 860 85 0 0 0.2 0.2 {}
T {The enables take the clock two stages late, so that PCHB
is already high when a wordline rises after the falling edge.} 1200 140 0 0 0.2 0.2 {}
T {hold input} -80 498 0 0 0.3 0.3 {}
L 4 -80 530 500 530 {}
T {both minimum,
hold is static} 220 645 0 0 0.2 0.2 {}
T {HOLDB driver} 600 498 0 0 0.3 0.3 {}
L 4 600 530 1060 530 {}
T {twice the nfet
for equal edges} 880 645 0 0 0.2 0.2 {}
T {32 row-driver gates,
untimed, settles
within the high half} 880 805 0 0 0.2 0.2 {}
T {delay chain} -80 1058 0 0 0.3 0.3 {}
L 4 -80 1090 720 1090 {}
T {long L in all
three stages sets
the precharge delay} 620 1205 0 0 0.2 0.2 {}
T {precharge pulse} 760 1058 0 0 0.3 0.3 {}
L 4 760 1090 1300 1090 {}
T {MP_pulse_a ends the
precharge at the
falling edge, and
MP_pulse_b matches it} 1160 1195 0 0 0.2 0.2 {}
T {two-stack,
one NAND load} 1160 1370 0 0 0.2 0.2 {}
T {precharge driver} 1320 1058 0 0 0.3 0.3 {}
L 4 1320 1090 2320 1090 {}
T {MP_pre_a is single and
starts the precharge,
MP_pre_b is the hold
path, not timed} 1760 1195 0 0 0.2 0.2 {}
T {two-stack into
the 6 um PCHB
driver} 1760 1370 0 0 0.2 0.2 {}
T {fast rise turns the
precharge off
before RWL} 2100 1205 0 0 0.2 0.2 {}
T {16 precharge gates
and 80 um,
about 45 fF} 2100 1365 0 0 0.2 0.2 {}
T {write enable} -80 1718 0 0 0.3 0.3 {}
L 4 -80 1750 960 1750 {}
T {MP_wen_a ends the
write at the rising
edge, MP_wen_b and
MP_wen_c match it} 700 1855 0 0 0.2 0.2 {}
T {three-stack into
two 9 um drivers} 700 2130 0 0 0.2 0.2 {}
T {write enable drivers} 1800 1718 0 0 0.3 0.3 {}
L 4 1800 1750 2320 1750 {}
T {both 16 row-driver
inputs and 80 um,
about 110 fF} 2100 1865 0 0 0.2 0.2 {}
T {matches MP_wen, so
the bitlines track
the wordline} 2100 2205 0 0 0.2 0.2 {}
T {32 write-driver inputs
and 80 um, about 60 fF} 2100 2385 0 0 0.2 0.2 {}
T {read enable} -80 2638 0 0 0.3 0.3 {}
L 4 -80 2670 960 2670 {}
T {MP_ren_a ends the
read at the rising
edge, MP_ren_b and
MP_ren_c match it} 700 2775 0 0 0.2 0.2 {}
T {three-stack into
the 9 um REN driver} 700 3050 0 0 0.2 0.2 {}
T {read enable driver} 1800 2638 0 0 0.3 0.3 {}
L 4 1800 2670 2320 2670 {}
T {both 16 row-driver
inputs and 80 um,
about 110 fF} 2100 2785 0 0 0.2 0.2 {}
T {latch enable} -80 3398 0 0 0.3 0.3 {}
L 4 -80 3430 720 3430 {}
T {MP_le_a closes the
latch at the rising
edge, MP_le_b
matches it} 460 3535 0 0 0.2 0.2 {}
T {two-stack, two
inverter loads} 460 3710 0 0 0.2 0.2 {}
T {latch enable drivers} 1480 3398 0 0 0.3 0.3 {}
L 4 1480 3430 2320 3430 {}
T {twice the nfet
for equal edges} 2100 3545 0 0 0.2 0.2 {}
T {32 latch gates and
80 um, about 35 fF} 2100 3705 0 0 0.2 0.2 {}
T {both minimum,
one inverter load} 1780 3905 0 0 0.2 0.2 {}
T {twice the nfet
for equal edges} 2100 3905 0 0 0.2 0.2 {}
T {32 latch gates and
80 um, about 40 fF} 2100 4065 0 0 0.2 0.2 {}
