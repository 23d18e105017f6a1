v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
critail_predec.sch    static 2-to-4 row predecoder
============================================================} 0 -340 0 0 0.3 0.3 {}
T {Every pfet is HVT to keep the decoder leakage low in hold.} 0 -240 0 0 0.2 0.2 {}
C {ipin.sym} 0 130 0 0 {name=p1 lab=A0}
C {ipin.sym} 0 470 0 0 {name=p2 lab=A1}
C {opin.sym} 1940 620 0 0 {name=p3 lab=P0}
C {opin.sym} 1940 1100 0 0 {name=p4 lab=P1}
C {opin.sym} 1940 1580 0 0 {name=p5 lab=P2}
C {opin.sym} 1940 2060 0 0 {name=p6 lab=P3}
C {iopin.sym} 0 0 2 0 {name=p7 lab=VDD}
C {iopin.sym} 0 2240 2 0 {name=p8 lab=VSS}

T {address inverters} 240 -100 0 0 0.3 0.3 {}
L 4 240 -60 780 -60 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 60 0 0 {name=MA0P W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MA0N W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 60 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 340 200 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 280 270 0 0 {name=l3 lab=VSS}
N 0 0 340 0 {lab=VDD}
N 340 30 340 0 {lab=VDD}
N 0 130 120 130 {lab=A0}
N 120 130 260 130 {lab=A0}
N 260 60 260 130 {lab=A0}
N 260 130 260 200 {lab=A0}
N 260 60 300 60 {lab=A0}
N 260 200 300 200 {lab=A0}
N 340 90 340 130 {lab=A0B}
N 340 130 340 170 {lab=A0B}
N 340 130 720 130 {lab=A0B}
N 340 230 340 270 {lab=VSS}
N 280 270 340 270 {lab=VSS}
C {lab_wire.sym} 620 130 0 0 {name=l4 lab=A0B}
T {drives two NAND2 inputs} 440 50 0 0 0.2 0.2 {}
T {drives two NAND2 inputs} 440 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 400 0 0 {name=MA1P W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 540 0 0 {name=MA1N W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 400 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 340 540 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 280 340 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 280 610 0 0 {name=l8 lab=VSS}
N 280 340 340 340 {lab=VDD}
N 340 370 340 340 {lab=VDD}
N 0 470 200 470 {lab=A1}
N 200 470 260 470 {lab=A1}
N 260 400 260 470 {lab=A1}
N 260 470 260 540 {lab=A1}
N 260 400 300 400 {lab=A1}
N 260 540 300 540 {lab=A1}
N 340 430 340 470 {lab=A1B}
N 340 470 340 510 {lab=A1B}
N 340 470 640 470 {lab=A1B}
N 340 570 340 610 {lab=VSS}
N 280 610 340 610 {lab=VSS}
C {lab_wire.sym} 560 470 0 0 {name=l9 lab=A1B}
T {drives two NAND2 inputs} 440 390 0 0 0.2 0.2 {}
T {drives two NAND2 inputs} 440 530 0 0 0.2 0.2 {}

N 120 130 120 1120 {lab=A0}
N 120 1120 120 2080 {lab=A0}
N 200 470 200 1460 {lab=A1}
N 200 1460 200 1700 {lab=A1}
N 200 1700 200 1940 {lab=A1}
N 200 1940 200 2180 {lab=A1}
N 640 470 640 500 {lab=A1B}
N 640 500 640 740 {lab=A1B}
N 640 740 640 980 {lab=A1B}
N 640 980 640 1220 {lab=A1B}
N 720 130 720 640 {lab=A0B}
N 720 640 720 1600 {lab=A0B}

T {code 0} 860 360 0 0 0.3 0.3 {}
L 4 860 400 1940 400 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 500 0 0 {name=MP0P2 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 500 0 0 {name=MP0P1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 640 0 0 {name=MP0N1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 740 0 0 {name=MP0N2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 500 0 0 {name=MP0DP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 740 0 0 {name=MP0DN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 500 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 1260 500 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1260 640 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 1260 740 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1580 500 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1580 740 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 860 440 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=l17 lab=VSS}
N 860 440 920 440 {lab=VDD}
N 920 440 1260 440 {lab=VDD}
N 1260 440 1580 440 {lab=VDD}
N 920 470 920 440 {lab=VDD}
N 1260 470 1260 440 {lab=VDD}
N 1580 470 1580 440 {lab=VDD}
N 640 500 880 500 {lab=A1B}
N 640 740 1220 740 {lab=A1B}
N 720 640 1180 640 {lab=A0B}
N 1180 640 1220 640 {lab=A0B}
N 1180 500 1180 640 {lab=A0B}
N 1180 500 1220 500 {lab=A0B}
N 920 530 920 570 {lab=P0B}
N 920 570 1260 570 {lab=P0B}
N 1260 530 1260 570 {lab=P0B}
N 1260 610 1260 570 {lab=P0B}
N 1260 570 1500 570 {lab=P0B}
N 1500 500 1500 570 {lab=P0B}
N 1500 570 1500 740 {lab=P0B}
N 1500 500 1540 500 {lab=P0B}
N 1500 740 1540 740 {lab=P0B}
N 1260 670 1260 710 {lab=S0}
N 1580 530 1580 620 {lab=P0}
N 1580 620 1580 710 {lab=P0}
N 1580 620 1940 620 {lab=P0}
N 1260 770 1260 800 {lab=VSS}
N 1580 770 1580 800 {lab=VSS}
N 1180 800 1260 800 {lab=VSS}
N 1260 800 1580 800 {lab=VSS}
C {lab_wire.sym} 1260 690 0 1 {name=l18 lab=S0}
C {lab_wire.sym} 1480 570 0 0 {name=l19 lab=P0B}
T {drives one inverter only} 1020 490 0 0 0.2 0.2 {}
T {drives one inverter only} 1360 490 0 0 0.2 0.2 {}
T {two-stack, light load} 1360 630 0 0 0.2 0.2 {}
T {two-stack, light load} 1360 730 0 0 0.2 0.2 {}
T {4 row selects and 40 um of wire} 1680 490 0 0 0.2 0.2 {}
T {4 row selects and 40 um of wire} 1680 730 0 0 0.2 0.2 {}

T {code 1} 860 840 0 0 0.3 0.3 {}
L 4 860 880 1940 880 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 980 0 0 {name=MP1P2 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 980 0 0 {name=MP1P1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1120 0 0 {name=MP1N1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1220 0 0 {name=MP1N2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 980 0 0 {name=MP1DP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1220 0 0 {name=MP1DN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 980 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1260 980 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1260 1120 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1260 1220 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1580 980 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1580 1220 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 860 920 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1180 1280 0 0 {name=l27 lab=VSS}
N 860 920 920 920 {lab=VDD}
N 920 920 1260 920 {lab=VDD}
N 1260 920 1580 920 {lab=VDD}
N 920 950 920 920 {lab=VDD}
N 1260 950 1260 920 {lab=VDD}
N 1580 950 1580 920 {lab=VDD}
N 640 980 880 980 {lab=A1B}
N 640 1220 1220 1220 {lab=A1B}
N 120 1120 1180 1120 {lab=A0}
N 1180 1120 1220 1120 {lab=A0}
N 1180 980 1180 1120 {lab=A0}
N 1180 980 1220 980 {lab=A0}
N 920 1010 920 1050 {lab=P1B}
N 920 1050 1260 1050 {lab=P1B}
N 1260 1010 1260 1050 {lab=P1B}
N 1260 1090 1260 1050 {lab=P1B}
N 1260 1050 1500 1050 {lab=P1B}
N 1500 980 1500 1050 {lab=P1B}
N 1500 1050 1500 1220 {lab=P1B}
N 1500 980 1540 980 {lab=P1B}
N 1500 1220 1540 1220 {lab=P1B}
N 1260 1150 1260 1190 {lab=S1}
N 1580 1010 1580 1100 {lab=P1}
N 1580 1100 1580 1190 {lab=P1}
N 1580 1100 1940 1100 {lab=P1}
N 1260 1250 1260 1280 {lab=VSS}
N 1580 1250 1580 1280 {lab=VSS}
N 1180 1280 1260 1280 {lab=VSS}
N 1260 1280 1580 1280 {lab=VSS}
C {lab_wire.sym} 1260 1170 0 1 {name=l28 lab=S1}
C {lab_wire.sym} 1480 1050 0 0 {name=l29 lab=P1B}
T {drives one inverter only} 1020 970 0 0 0.2 0.2 {}
T {drives one inverter only} 1360 970 0 0 0.2 0.2 {}
T {two-stack, light load} 1360 1110 0 0 0.2 0.2 {}
T {two-stack, light load} 1360 1210 0 0 0.2 0.2 {}
T {4 row selects and 40 um of wire} 1680 970 0 0 0.2 0.2 {}
T {4 row selects and 40 um of wire} 1680 1210 0 0 0.2 0.2 {}

T {code 2} 860 1320 0 0 0.3 0.3 {}
L 4 860 1360 1940 1360 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 1460 0 0 {name=MP2P2 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 1460 0 0 {name=MP2P1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1600 0 0 {name=MP2N1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1700 0 0 {name=MP2N2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 1460 0 0 {name=MP2DP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1700 0 0 {name=MP2DN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1460 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1260 1460 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1260 1600 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1260 1700 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1580 1460 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1580 1700 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 860 1400 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1180 1760 0 0 {name=l37 lab=VSS}
N 860 1400 920 1400 {lab=VDD}
N 920 1400 1260 1400 {lab=VDD}
N 1260 1400 1580 1400 {lab=VDD}
N 920 1430 920 1400 {lab=VDD}
N 1260 1430 1260 1400 {lab=VDD}
N 1580 1430 1580 1400 {lab=VDD}
N 200 1460 880 1460 {lab=A1}
N 200 1700 1220 1700 {lab=A1}
N 720 1600 1180 1600 {lab=A0B}
N 1180 1600 1220 1600 {lab=A0B}
N 1180 1460 1180 1600 {lab=A0B}
N 1180 1460 1220 1460 {lab=A0B}
N 920 1490 920 1530 {lab=P2B}
N 920 1530 1260 1530 {lab=P2B}
N 1260 1490 1260 1530 {lab=P2B}
N 1260 1570 1260 1530 {lab=P2B}
N 1260 1530 1500 1530 {lab=P2B}
N 1500 1460 1500 1530 {lab=P2B}
N 1500 1530 1500 1700 {lab=P2B}
N 1500 1460 1540 1460 {lab=P2B}
N 1500 1700 1540 1700 {lab=P2B}
N 1260 1630 1260 1670 {lab=S2}
N 1580 1490 1580 1580 {lab=P2}
N 1580 1580 1580 1670 {lab=P2}
N 1580 1580 1940 1580 {lab=P2}
N 1260 1730 1260 1760 {lab=VSS}
N 1580 1730 1580 1760 {lab=VSS}
N 1180 1760 1260 1760 {lab=VSS}
N 1260 1760 1580 1760 {lab=VSS}
C {lab_wire.sym} 1260 1650 0 1 {name=l38 lab=S2}
C {lab_wire.sym} 1480 1530 0 0 {name=l39 lab=P2B}
T {drives one inverter only} 1020 1450 0 0 0.2 0.2 {}
T {drives one inverter only} 1360 1450 0 0 0.2 0.2 {}
T {two-stack, light load} 1360 1590 0 0 0.2 0.2 {}
T {two-stack, light load} 1360 1690 0 0 0.2 0.2 {}
T {4 row selects and 40 um of wire} 1680 1450 0 0 0.2 0.2 {}
T {4 row selects and 40 um of wire} 1680 1690 0 0 0.2 0.2 {}

T {code 3} 860 1800 0 0 0.3 0.3 {}
L 4 860 1840 1940 1840 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 1940 0 0 {name=MP3P2 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 1940 0 0 {name=MP3P1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2080 0 0 {name=MP3N1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2180 0 0 {name=MP3N2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1560 1940 0 0 {name=MP3DP W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2180 0 0 {name=MP3DN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1940 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1260 1940 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1260 2080 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1260 2180 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1580 1940 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1580 2180 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 860 1880 0 0 {name=l46 lab=VDD}
N 860 1880 920 1880 {lab=VDD}
N 920 1880 1260 1880 {lab=VDD}
N 1260 1880 1580 1880 {lab=VDD}
N 920 1910 920 1880 {lab=VDD}
N 1260 1910 1260 1880 {lab=VDD}
N 1580 1910 1580 1880 {lab=VDD}
N 200 1940 880 1940 {lab=A1}
N 200 2180 1220 2180 {lab=A1}
N 120 2080 1180 2080 {lab=A0}
N 1180 2080 1220 2080 {lab=A0}
N 1180 1940 1180 2080 {lab=A0}
N 1180 1940 1220 1940 {lab=A0}
N 920 1970 920 2010 {lab=P3B}
N 920 2010 1260 2010 {lab=P3B}
N 1260 1970 1260 2010 {lab=P3B}
N 1260 2050 1260 2010 {lab=P3B}
N 1260 2010 1500 2010 {lab=P3B}
N 1500 1940 1500 2010 {lab=P3B}
N 1500 2010 1500 2180 {lab=P3B}
N 1500 1940 1540 1940 {lab=P3B}
N 1500 2180 1540 2180 {lab=P3B}
N 1260 2110 1260 2150 {lab=S3}
N 1580 1970 1580 2060 {lab=P3}
N 1580 2060 1580 2150 {lab=P3}
N 1580 2060 1940 2060 {lab=P3}
N 1260 2210 1260 2240 {lab=VSS}
N 1580 2210 1580 2240 {lab=VSS}
N 0 2240 1260 2240 {lab=VSS}
N 1260 2240 1580 2240 {lab=VSS}
C {lab_wire.sym} 1260 2130 0 1 {name=l48 lab=S3}
C {lab_wire.sym} 1480 2010 0 0 {name=l49 lab=P3B}
T {drives one inverter only} 1020 1930 0 0 0.2 0.2 {}
T {drives one inverter only} 1360 1930 0 0 0.2 0.2 {}
T {two-stack, light load} 1360 2070 0 0 0.2 0.2 {}
T {two-stack, light load} 1360 2170 0 0 0.2 0.2 {}
T {4 row selects and 40 um of wire} 1680 1930 0 0 0.2 0.2 {}
T {4 row selects and 40 um of wire} 1680 2170 0 0 0.2 0.2 {}
