v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
critail_bitcell.sch    shared-current 10T cell, tail outside
============================================================} -400 -560 0 0 0.3 0.3 {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=WWL}
C {ipin.sym} -300 -420 0 0 {name=p2 lab=RWL}
C {iopin.sym} -200 -420 0 0 {name=p3 lab=WBL}
C {iopin.sym} -100 -420 0 0 {name=p4 lab=WBLB}
C {iopin.sym} 0 -420 0 0 {name=p5 lab=RBL}
C {iopin.sym} 100 -420 0 0 {name=p6 lab=VG}
C {iopin.sym} 200 -420 0 0 {name=p7 lab=VDDA}
C {iopin.sym} 300 -420 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -300 -250 0 0 {name=M3 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -280 -280 0 1 {name=l_m3_t lab=VDDA}
C {lab_pin.sym} -320 -250 0 0 {name=l_m3_g lab=QB}
C {lab_pin.sym} -280 -220 0 1 {name=l_m3_b lab=Q}
C {lab_pin.sym} -280 -250 0 1 {name=l_m3_k lab=VDDA}
T {long pull-up keeps the off-pfet share of the ungated leakage small} -210 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -250 0 0 {name=M4 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l_m4_t lab=VDDA}
C {lab_pin.sym} 180 -250 0 0 {name=l_m4_g lab=Q}
C {lab_pin.sym} 220 -220 0 1 {name=l_m4_b lab=QB}
C {lab_pin.sym} 220 -250 0 1 {name=l_m4_k lab=VDDA}
T {same as M3} 290 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -50 0 0 {name=M1 W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -80 0 1 {name=l_m1_t lab=Q}
C {lab_pin.sym} -320 -50 0 0 {name=l_m1_g lab=QB}
C {lab_pin.sym} -280 -20 0 1 {name=l_m1_b lab=VG}
C {lab_pin.sym} -280 -50 0 1 {name=l_m1_k lab=VSS}
T {wide lvt pull-down: its leakage is the part that the tail gates, so it must outweigh the junction floor at fs_hot; drain shared by two fingers} -210 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -50 0 0 {name=M2 W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l_m2_t lab=QB}
C {lab_pin.sym} 180 -50 0 0 {name=l_m2_g lab=Q}
C {lab_pin.sym} 220 -20 0 1 {name=l_m2_b lab=VG}
C {lab_pin.sym} 220 -50 0 1 {name=l_m2_k lab=VSS}
T {same as M1} 290 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 150 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 120 0 1 {name=l_m5_t lab=WBL}
C {lab_pin.sym} -320 150 0 0 {name=l_m5_g lab=WWL}
C {lab_pin.sym} -280 180 0 1 {name=l_m5_b lab=Q}
C {lab_pin.sym} -280 150 0 1 {name=l_m5_k lab=VSS}
T {minimum write access, seven times weaker than M1 for the dummy read} -210 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l_m6_t lab=WBLB}
C {lab_pin.sym} 180 150 0 0 {name=l_m6_g lab=WWL}
C {lab_pin.sym} 220 180 0 1 {name=l_m6_b lab=QB}
C {lab_pin.sym} 220 150 0 1 {name=l_m6_k lab=VSS}
T {same as M5} 290 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -250 0 0 {name=M7 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 720 -280 0 1 {name=l_m7_t lab=VDDA}
C {lab_pin.sym} 680 -250 0 0 {name=l_m7_g lab=QB}
C {lab_pin.sym} 720 -220 0 1 {name=l_m7_b lab=A}
C {lab_pin.sym} 720 -250 0 1 {name=l_m7_k lab=VDDA}
T {keeper only: holds A at vdda while QB is low, long to keep QB's load and its off leakage small} 790 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -50 0 0 {name=M8 W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -80 0 1 {name=l_m8_t lab=A}
C {lab_pin.sym} 680 -50 0 0 {name=l_m8_g lab=QB}
C {lab_pin.sym} 720 -20 0 1 {name=l_m8_b lab=VG}
C {lab_pin.sym} 720 -50 0 1 {name=l_m8_k lab=VSS}
T {read foot on VG, wide lvt like M1} 790 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 150 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l_m9_t lab=RBL}
C {lab_pin.sym} 680 150 0 0 {name=l_m9_g lab=RWL}
C {lab_pin.sym} 720 180 0 1 {name=l_m9_b lab=A}
C {lab_pin.sym} 720 150 0 1 {name=l_m9_k lab=VSS}
T {narrow read access: 16 columns share the tail, so each stack is kept to tens of uA} 790 130 0 0 0.2 0.2 {}
