v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
critail_rowdrv.sch    one row of WWL and RWL drivers
============================================================} 0 -320 0 0 0.3 0.3 {}
T {Every pfet is HVT to keep the decoder leakage low while all wordlines are held off.} 0 -220 0 0 0.2 0.2 {}
C {ipin.sym} 0 660 0 0 {name=p1 lab=PA}
C {ipin.sym} 0 760 0 0 {name=p2 lab=PB}
C {ipin.sym} 0 200 0 0 {name=p3 lab=WEN}
C {ipin.sym} 0 920 0 0 {name=p4 lab=REN}
C {ipin.sym} 0 300 0 0 {name=p5 lab=HOLDB}
C {opin.sym} 2820 230 0 0 {name=p6 lab=WWL}
C {opin.sym} 2820 950 0 0 {name=p7 lab=RWL}
C {iopin.sym} 0 460 2 0 {name=p8 lab=VDD}
C {iopin.sym} 0 1180 2 0 {name=p9 lab=VSS}

T {row select} 160 360 0 0 0.3 0.3 {}
L 4 160 400 1200 400 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 520 0 0 {name=MSP2 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 520 0 0 {name=MSP1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 660 0 0 {name=MSN1 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 760 0 0 {name=MSN2 W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 520 0 0 {name=MSELP W=1.3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 760 0 0 {name=MSELN W=0.65 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 520 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 620 520 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 620 660 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 620 760 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 980 520 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 980 760 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 540 820 0 0 {name=l7 lab=VSS}
N 0 460 260 460 {lab=VDD}
N 260 460 620 460 {lab=VDD}
N 620 460 980 460 {lab=VDD}
N 260 490 260 460 {lab=VDD}
N 620 490 620 460 {lab=VDD}
N 980 490 980 460 {lab=VDD}
N 0 660 540 660 {lab=PA}
N 540 660 580 660 {lab=PA}
N 540 520 540 660 {lab=PA}
N 540 520 580 520 {lab=PA}
N 0 760 120 760 {lab=PB}
N 120 760 580 760 {lab=PB}
N 120 520 120 760 {lab=PB}
N 120 520 220 520 {lab=PB}
N 260 550 260 590 {lab=SELB}
N 260 590 620 590 {lab=SELB}
N 620 550 620 590 {lab=SELB}
N 620 630 620 590 {lab=SELB}
N 620 590 900 590 {lab=SELB}
N 900 520 900 590 {lab=SELB}
N 900 590 900 760 {lab=SELB}
N 900 520 940 520 {lab=SELB}
N 900 760 940 760 {lab=SELB}
N 620 690 620 730 {lab=SELSTACK}
N 980 550 980 640 {lab=SEL}
N 980 640 980 730 {lab=SEL}
N 980 640 1320 640 {lab=SEL}
N 620 790 620 820 {lab=VSS}
N 980 790 980 820 {lab=VSS}
N 540 820 620 820 {lab=VSS}
N 620 820 980 820 {lab=VSS}
C {lab_wire.sym} 620 710 0 1 {name=l8 lab=SELSTACK}
C {lab_wire.sym} 880 590 0 0 {name=l9 lab=SELB}
C {lab_wire.sym} 1200 640 0 0 {name=l10 lab=SEL}
T {drives one inverter only} 360 510 0 0 0.2 0.2 {}
T {drives one inverter only} 720 510 0 0 0.2 0.2 {}
T {two-stack, light load} 720 650 0 0 0.2 0.2 {}
T {two-stack, light load} 720 750 0 0 0.2 0.2 {}
T {feeds both NAND3 gates} 1080 510 0 0 0.2 0.2 {}
T {feeds both NAND3 gates} 1080 750 0 0 0.2 0.2 {}

N 0 200 2080 200 {lab=WEN}
N 0 300 1260 300 {lab=HOLDB}
N 1260 300 1760 300 {lab=HOLDB}
N 1260 300 1260 1020 {lab=HOLDB}
N 0 920 2080 920 {lab=REN}
N 1320 60 1320 400 {lab=SEL}
N 1320 400 1320 640 {lab=SEL}
N 1320 640 1320 780 {lab=SEL}
N 1320 780 1320 1120 {lab=SEL}
N 1260 1020 1760 1020 {lab=HOLDB}

T {write NAND3} 1460 -80 0 0 0.3 0.3 {}
L 4 1460 -40 2380 -40 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 60 0 0 {name=MWWLP3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1820 60 0 0 {name=MWWLP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2140 60 0 0 {name=MWWLP1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 200 0 0 {name=MWWLN1 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 300 0 0 {name=MWWLN2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 400 0 0 {name=MWWLN3 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 60 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1840 60 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 2160 60 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 2160 200 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 2160 300 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 2160 400 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 2080 460 0 0 {name=l18 lab=VSS}
N 1460 0 1520 0 {lab=VDD}
N 1520 0 1840 0 {lab=VDD}
N 1840 0 2160 0 {lab=VDD}
N 2160 0 2520 0 {lab=VDD}
N 1520 30 1520 0 {lab=VDD}
N 1840 30 1840 0 {lab=VDD}
N 2160 30 2160 0 {lab=VDD}
N 1320 60 1480 60 {lab=SEL}
N 1320 400 2120 400 {lab=SEL}
N 1760 300 2120 300 {lab=HOLDB}
N 1760 60 1760 300 {lab=HOLDB}
N 1760 60 1800 60 {lab=HOLDB}
N 2080 200 2120 200 {lab=WEN}
N 2080 60 2080 200 {lab=WEN}
N 2080 60 2120 60 {lab=WEN}
N 1520 90 1520 130 {lab=WWLB}
N 1520 130 1840 130 {lab=WWLB}
N 1840 90 1840 130 {lab=WWLB}
N 1840 130 2160 130 {lab=WWLB}
N 2160 90 2160 130 {lab=WWLB}
N 2160 170 2160 130 {lab=WWLB}
N 2160 130 2440 130 {lab=WWLB}
N 2160 230 2160 270 {lab=WSTACK1}
N 2160 330 2160 370 {lab=WSTACK2}
N 2160 430 2160 460 {lab=VSS}
N 2080 460 2160 460 {lab=VSS}
N 2160 460 2520 460 {lab=VSS}
C {lab_wire.sym} 2160 250 0 1 {name=l19 lab=WSTACK1}
C {lab_wire.sym} 2160 350 0 1 {name=l20 lab=WSTACK2}
C {lab_wire.sym} 2420 130 0 0 {name=l21 lab=WWLB}
T {not timed, the enable
pull-up acts first} 1620 40 0 0 0.2 0.2 {}
T {not timed, the enable
pull-up acts first} 1940 40 0 0 0.2 0.2 {}
T {wide, it sets the
wordline fall delay} 2260 40 0 0 0.2 0.2 {}
T {enable next to the output,
it arrives last} 2260 180 0 0 0.2 0.2 {}
T {three-stack, pulls
the driver gate} 2260 280 0 0 0.2 0.2 {}
T {three-stack, pulls
the driver gate} 2260 380 0 0 0.2 0.2 {}

T {WWL driver} 2440 -80 0 0 0.3 0.3 {}
L 4 2440 -40 2820 -40 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 60 0 0 {name=MWWLDP W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=MWWLDN W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 60 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 2520 400 0 1 {name=l23 lab=VSS}
N 2520 30 2520 0 {lab=VDD}
N 2440 60 2440 130 {lab=WWLB}
N 2440 130 2440 400 {lab=WWLB}
N 2440 60 2480 60 {lab=WWLB}
N 2440 400 2480 400 {lab=WWLB}
N 2520 90 2520 230 {lab=WWL}
N 2520 230 2520 370 {lab=WWL}
N 2520 230 2820 230 {lab=WWL}
N 2520 430 2520 460 {lab=VSS}
T {rise 160 ps at tt into
32 fF of wordline} 2620 40 0 0 0.2 0.2 {}
T {fall 100 ps at tt into
32 fF of wordline} 2620 380 0 0 0.2 0.2 {}

T {read NAND3} 1460 640 0 0 0.3 0.3 {}
L 4 1460 680 2380 680 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 780 0 0 {name=MRWLP3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1820 780 0 0 {name=MRWLP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2140 780 0 0 {name=MRWLP1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 920 0 0 {name=MRWLN1 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 1020 0 0 {name=MRWLN2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 1120 0 0 {name=MRWLN3 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 780 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1840 780 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 2160 780 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2160 920 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 2160 1020 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 2160 1120 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1460 720 0 0 {name=l37 lab=VDD}
N 1460 720 1520 720 {lab=VDD}
N 1520 720 1840 720 {lab=VDD}
N 1840 720 2160 720 {lab=VDD}
N 2160 720 2520 720 {lab=VDD}
N 1520 750 1520 720 {lab=VDD}
N 1840 750 1840 720 {lab=VDD}
N 2160 750 2160 720 {lab=VDD}
N 1320 780 1480 780 {lab=SEL}
N 1320 1120 2120 1120 {lab=SEL}
N 1760 1020 2120 1020 {lab=HOLDB}
N 1760 780 1760 1020 {lab=HOLDB}
N 1760 780 1800 780 {lab=HOLDB}
N 2080 920 2120 920 {lab=REN}
N 2080 780 2080 920 {lab=REN}
N 2080 780 2120 780 {lab=REN}
N 1520 810 1520 850 {lab=RWLB}
N 1520 850 1840 850 {lab=RWLB}
N 1840 810 1840 850 {lab=RWLB}
N 1840 850 2160 850 {lab=RWLB}
N 2160 810 2160 850 {lab=RWLB}
N 2160 890 2160 850 {lab=RWLB}
N 2160 850 2440 850 {lab=RWLB}
N 2160 950 2160 990 {lab=RSTACK1}
N 2160 1050 2160 1090 {lab=RSTACK2}
N 2160 1150 2160 1180 {lab=VSS}
N 0 1180 2160 1180 {lab=VSS}
N 2160 1180 2520 1180 {lab=VSS}
C {lab_wire.sym} 2160 970 0 1 {name=l39 lab=RSTACK1}
C {lab_wire.sym} 2160 1070 0 1 {name=l40 lab=RSTACK2}
C {lab_wire.sym} 2420 850 0 0 {name=l41 lab=RWLB}
T {not timed, the enable
pull-up acts first} 1620 760 0 0 0.2 0.2 {}
T {not timed, the enable
pull-up acts first} 1940 760 0 0 0.2 0.2 {}
T {wide, it sets the
wordline fall delay} 2260 760 0 0 0.2 0.2 {}
T {enable next to the output,
it arrives last} 2260 900 0 0 0.2 0.2 {}
T {three-stack, pulls
the driver gate} 2260 1000 0 0 0.2 0.2 {}
T {three-stack, pulls
the driver gate} 2260 1100 0 0 0.2 0.2 {}

T {RWL driver} 2440 640 0 0 0.3 0.3 {}
L 4 2440 680 2820 680 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 780 0 0 {name=MRWLDP W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1120 0 0 {name=MRWLDN W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 780 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 2520 1120 0 1 {name=l43 lab=VSS}
N 2520 750 2520 720 {lab=VDD}
N 2440 780 2440 850 {lab=RWLB}
N 2440 850 2440 1120 {lab=RWLB}
N 2440 780 2480 780 {lab=RWLB}
N 2440 1120 2480 1120 {lab=RWLB}
N 2520 810 2520 950 {lab=RWL}
N 2520 950 2520 1090 {lab=RWL}
N 2520 950 2820 950 {lab=RWL}
N 2520 1150 2520 1180 {lab=VSS}
T {rise 160 ps at tt into
32 fF of wordline} 2620 760 0 0 0.2 0.2 {}
T {fall 100 ps at tt into
32 fF of wordline} 2620 1100 0 0 0.2 0.2 {}
