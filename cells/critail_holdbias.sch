v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
critail_holdbias.sch    hold-bias generator, select logic and string
============================================================} 600 -480 0 0 0.3 0.3 {}
T {Every pfet in this cell is L 0.25, because pfet_01v8
at L 0.15 leaks about 0.1 uA/um at ff_hot.} 600 -340 0 0 0.2 0.2 {}
C {ipin.sym} -300 195 0 0 {name=p1 lab=CODE0}
C {ipin.sym} -300 715 0 0 {name=p2 lab=CODE1}
C {ipin.sym} -300 1235 0 0 {name=p3 lab=CODE2}
C {ipin.sym} -300 1755 0 0 {name=p4 lab=CODE3}
C {ipin.sym} -300 -350 0 0 {name=p5 lab=HOLD}
C {opin.sym} 1800 960 0 0 {name=p6 lab=HS}
C {iopin.sym} -300 -480 2 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -220 2 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -410 0 0 {name=MHOLDP W=2 L=0.25 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 -290 0 0 {name=MHOLDN W=0.84 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -300 -480 220 -480 {lab=VDD}
N 220 -480 220 -440 {lab=VDD}
N -300 -350 140 -350 {lab=HOLD}
N 140 -410 140 -350 {lab=HOLD}
N 140 -350 140 -290 {lab=HOLD}
N 140 -410 180 -410 {lab=HOLD}
N 140 -290 180 -290 {lab=HOLD}
N 220 -380 220 -350 {lab=HOLDB}
N 220 -350 220 -320 {lab=HOLDB}
N 220 -350 400 -350 {lab=HOLDB}
N 220 -260 220 -220 {lab=VSS}
N -300 -220 220 -220 {lab=VSS}
C {lab_pin.sym} 400 -350 0 1 {name=l1 lab=HOLDB}
T {MHOLDP: wake edge
into four NOR2} 310 -430 0 0 0.2 0.2 {}
T {MHOLDN: four
NOR2 inputs} 310 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 70 0 0 {name=MNOR0AP W=1 L=0.25 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 240 180 0 1 {name=MNOR0BP W=1 L=0.25 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 320 0 0 {name=MNOR0AN W=0.84 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 480 320 0 1 {name=MNOR0BN W=0.84 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 700 60 0 0 {name=MSEL0P W=2 L=0.25 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 150 0 0 {name=MSEL0N W=0.84 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 40 0 220 0 {lab=VDD}
N 220 0 720 0 {lab=VDD}
N 220 0 220 40 {lab=VDD}
N 720 0 720 30 {lab=VDD}
N -300 195 100 195 {lab=CODE0}
N 100 70 100 195 {lab=CODE0}
N 100 195 100 320 {lab=CODE0}
N 100 70 180 70 {lab=CODE0}
N 100 320 180 320 {lab=CODE0}
N 220 100 220 125 {lab=STACK0}
N 220 125 220 150 {lab=STACK0}
N 220 210 220 250 {lab=SELB0}
N 220 250 220 290 {lab=SELB0}
N 220 250 460 250 {lab=SELB0}
N 460 250 460 290 {lab=SELB0}
N 460 250 660 250 {lab=SELB0}
N 220 350 220 400 {lab=VSS}
N 460 350 460 400 {lab=VSS}
N 40 400 220 400 {lab=VSS}
N 220 400 460 400 {lab=VSS}
N 680 60 660 60 {lab=SELB0}
N 660 60 660 150 {lab=SELB0}
N 660 150 680 150 {lab=SELB0}
N 660 150 660 250 {lab=SELB0}
N 720 90 720 105 {lab=SEL0}
N 720 105 720 120 {lab=SEL0}
N 720 180 720 200 {lab=VSS}
C {lab_pin.sym} 40 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 40 400 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 720 200 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 260 180 0 1 {name=l5 lab=HOLDB}
C {lab_pin.sym} 500 320 0 1 {name=l6 lab=HOLDB}
C {lab_pin.sym} 220 125 0 1 {name=l7 lab=STACK0}
C {lab_wire.sym} 960 105 0 0 {name=l8 lab=SEL0}
C {lab_wire.sym} 960 250 0 0 {name=l9 lab=SELB0}
T {MNOR0AP, MNOR0BP: series pair,
entry edge untimed} 330 40 0 0 0.2 0.2 {}
T {MNOR0AN matches
the wake pull-down} 200 415 0 0 0.2 0.2 {}
T {MNOR0BN: wake edge,
SELB falls} 460 415 0 0 0.2 0.2 {}
T {MSEL0P: wake edge
into TG gates} 820 30 0 0 0.2 0.2 {}
T {MSEL0N: TG gate load} 820 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 590 0 0 {name=MNOR1AP W=1 L=0.25 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 240 700 0 1 {name=MNOR1BP W=1 L=0.25 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 840 0 0 {name=MNOR1AN W=0.84 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 480 840 0 1 {name=MNOR1BN W=0.84 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 700 580 0 0 {name=MSEL1P W=2 L=0.25 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 670 0 0 {name=MSEL1N W=0.84 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 40 520 220 520 {lab=VDD}
N 220 520 720 520 {lab=VDD}
N 220 520 220 560 {lab=VDD}
N 720 520 720 550 {lab=VDD}
N -300 715 100 715 {lab=CODE1}
N 100 590 100 715 {lab=CODE1}
N 100 715 100 840 {lab=CODE1}
N 100 590 180 590 {lab=CODE1}
N 100 840 180 840 {lab=CODE1}
N 220 620 220 645 {lab=STACK1}
N 220 645 220 670 {lab=STACK1}
N 220 730 220 770 {lab=SELB1}
N 220 770 220 810 {lab=SELB1}
N 220 770 460 770 {lab=SELB1}
N 460 770 460 810 {lab=SELB1}
N 460 770 660 770 {lab=SELB1}
N 220 870 220 920 {lab=VSS}
N 460 870 460 920 {lab=VSS}
N 40 920 220 920 {lab=VSS}
N 220 920 460 920 {lab=VSS}
N 680 580 660 580 {lab=SELB1}
N 660 580 660 670 {lab=SELB1}
N 660 670 680 670 {lab=SELB1}
N 660 670 660 770 {lab=SELB1}
N 720 610 720 625 {lab=SEL1}
N 720 625 720 640 {lab=SEL1}
N 720 700 720 720 {lab=VSS}
C {lab_pin.sym} 40 520 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 40 920 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 720 720 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 260 700 0 1 {name=l13 lab=HOLDB}
C {lab_pin.sym} 500 840 0 1 {name=l14 lab=HOLDB}
C {lab_pin.sym} 220 645 0 1 {name=l15 lab=STACK1}
C {lab_wire.sym} 960 625 0 0 {name=l16 lab=SEL1}
C {lab_wire.sym} 960 770 0 0 {name=l17 lab=SELB1}
T {as bit 0} 330 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 1110 0 0 {name=MNOR2AP W=1 L=0.25 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 240 1220 0 1 {name=MNOR2BP W=1 L=0.25 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 1360 0 0 {name=MNOR2AN W=0.84 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 480 1360 0 1 {name=MNOR2BN W=0.84 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 700 1100 0 0 {name=MSEL2P W=2 L=0.25 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 1190 0 0 {name=MSEL2N W=0.84 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 40 1040 220 1040 {lab=VDD}
N 220 1040 720 1040 {lab=VDD}
N 220 1040 220 1080 {lab=VDD}
N 720 1040 720 1070 {lab=VDD}
N -300 1235 100 1235 {lab=CODE2}
N 100 1110 100 1235 {lab=CODE2}
N 100 1235 100 1360 {lab=CODE2}
N 100 1110 180 1110 {lab=CODE2}
N 100 1360 180 1360 {lab=CODE2}
N 220 1140 220 1165 {lab=STACK2}
N 220 1165 220 1190 {lab=STACK2}
N 220 1250 220 1290 {lab=SELB2}
N 220 1290 220 1330 {lab=SELB2}
N 220 1290 460 1290 {lab=SELB2}
N 460 1290 460 1330 {lab=SELB2}
N 460 1290 660 1290 {lab=SELB2}
N 220 1390 220 1440 {lab=VSS}
N 460 1390 460 1440 {lab=VSS}
N 40 1440 220 1440 {lab=VSS}
N 220 1440 460 1440 {lab=VSS}
N 680 1100 660 1100 {lab=SELB2}
N 660 1100 660 1190 {lab=SELB2}
N 660 1190 680 1190 {lab=SELB2}
N 660 1190 660 1290 {lab=SELB2}
N 720 1130 720 1145 {lab=SEL2}
N 720 1145 720 1160 {lab=SEL2}
N 720 1220 720 1240 {lab=VSS}
C {lab_pin.sym} 40 1040 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 40 1440 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 720 1240 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 260 1220 0 1 {name=l21 lab=HOLDB}
C {lab_pin.sym} 500 1360 0 1 {name=l22 lab=HOLDB}
C {lab_pin.sym} 220 1165 0 1 {name=l23 lab=STACK2}
C {lab_wire.sym} 960 1145 0 0 {name=l24 lab=SEL2}
C {lab_wire.sym} 960 1290 0 0 {name=l25 lab=SELB2}
T {as bit 0} 330 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 200 1630 0 0 {name=MNOR3AP W=1 L=0.25 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 240 1740 0 1 {name=MNOR3BP W=1 L=0.25 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 200 1880 0 0 {name=MNOR3AN W=0.84 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 480 1880 0 1 {name=MNOR3BN W=0.84 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 700 1620 0 0 {name=MSEL3P W=2 L=0.25 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 700 1710 0 0 {name=MSEL3N W=0.84 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 40 1560 220 1560 {lab=VDD}
N 220 1560 720 1560 {lab=VDD}
N 220 1560 220 1600 {lab=VDD}
N 720 1560 720 1590 {lab=VDD}
N -300 1755 100 1755 {lab=CODE3}
N 100 1630 100 1755 {lab=CODE3}
N 100 1755 100 1880 {lab=CODE3}
N 100 1630 180 1630 {lab=CODE3}
N 100 1880 180 1880 {lab=CODE3}
N 220 1660 220 1685 {lab=STACK3}
N 220 1685 220 1710 {lab=STACK3}
N 220 1770 220 1810 {lab=SELB3}
N 220 1810 220 1850 {lab=SELB3}
N 220 1810 460 1810 {lab=SELB3}
N 460 1810 460 1850 {lab=SELB3}
N 460 1810 660 1810 {lab=SELB3}
N 220 1910 220 1960 {lab=VSS}
N 460 1910 460 1960 {lab=VSS}
N 40 1960 220 1960 {lab=VSS}
N 220 1960 460 1960 {lab=VSS}
N 680 1620 660 1620 {lab=SELB3}
N 660 1620 660 1710 {lab=SELB3}
N 660 1710 680 1710 {lab=SELB3}
N 660 1710 660 1810 {lab=SELB3}
N 720 1650 720 1665 {lab=SEL3}
N 720 1665 720 1680 {lab=SEL3}
N 720 1740 720 1760 {lab=VSS}
C {lab_pin.sym} 40 1560 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 40 1960 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 720 1760 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 260 1740 0 1 {name=l29 lab=HOLDB}
C {lab_pin.sym} 500 1880 0 1 {name=l30 lab=HOLDB}
C {lab_pin.sym} 220 1685 0 1 {name=l31 lab=STACK3}
C {lab_wire.sym} 960 1665 0 0 {name=l32 lab=SEL3}
C {lab_wire.sym} 960 1810 0 0 {name=l33 lab=SELB3}
T {as bit 0} 330 1600 0 0 0.2 0.2 {}
C {critail_holdbias_string.sym} 1400 960 0 0 {name=xstring}
N 720 105 1120 105 {lab=SEL0}
N 1120 105 1120 820 {lab=SEL0}
N 1120 820 1260 820 {lab=SEL0}
N 660 250 1080 250 {lab=SELB0}
N 1080 250 1080 860 {lab=SELB0}
N 1080 860 1260 860 {lab=SELB0}
N 720 625 1040 625 {lab=SEL1}
N 1040 625 1040 900 {lab=SEL1}
N 1040 900 1260 900 {lab=SEL1}
N 660 770 1000 770 {lab=SELB1}
N 1000 770 1000 940 {lab=SELB1}
N 1000 940 1260 940 {lab=SELB1}
N 720 1145 1000 1145 {lab=SEL2}
N 1000 1145 1000 980 {lab=SEL2}
N 1000 980 1260 980 {lab=SEL2}
N 660 1290 1040 1290 {lab=SELB2}
N 1040 1290 1040 1020 {lab=SELB2}
N 1040 1020 1260 1020 {lab=SELB2}
N 720 1665 1080 1665 {lab=SEL3}
N 1080 1665 1080 1060 {lab=SEL3}
N 1080 1060 1260 1060 {lab=SEL3}
N 660 1810 1120 1810 {lab=SELB3}
N 1120 1810 1120 1100 {lab=SELB3}
N 1120 1100 1260 1100 {lab=SELB3}
N 1540 960 1800 960 {lab=HS}
N 1460 720 1460 680 {lab=VDD}
N 1460 1200 1460 1240 {lab=VSS}
C {lab_pin.sym} 1460 680 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 1460 1240 0 1 {name=l35 lab=VSS}
T {SELi is CODEi OR NOT HOLD, so HOLD low
selects code 15 and puts HS at VDD.} 1280 1300 0 0 0.2 0.2 {}
