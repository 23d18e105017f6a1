v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
critail_wdrv.sch    write driver of one column
============================================================} 0 -330 0 0 0.3 0.3 {}
C {ipin.sym} 0 60 0 0 {name=p1 lab=DIN}
C {ipin.sym} 0 200 0 0 {name=p2 lab=WDEN}
C {iopin.sym} 2300 130 0 0 {name=p3 lab=WBL}
C {iopin.sym} 2300 770 0 0 {name=p4 lab=WBLB}
C {iopin.sym} 2300 -40 0 0 {name=p5 lab=VDDA}
C {iopin.sym} 0 0 2 0 {name=p6 lab=VDD}
C {iopin.sym} 0 1000 2 0 {name=p7 lab=VSS}

N 0 0 920 0 {lab=VDD}
N 0 60 120 60 {lab=DIN}
N 120 60 880 60 {lab=DIN}
N 120 60 120 300 {lab=DIN}
N 120 300 120 770 {lab=DIN}
N 120 300 1220 300 {lab=DIN}
N 0 200 700 200 {lab=WDEN}
N 700 200 1140 200 {lab=WDEN}
N 700 200 700 840 {lab=WDEN}
N 700 840 1140 840 {lab=WDEN}
N 640 700 640 770 {lab=din_b}
N 640 770 640 940 {lab=din_b}
N 640 700 880 700 {lab=din_b}
N 640 940 1220 940 {lab=din_b}

T {data inverter} 240 520 0 0 0.3 0.3 {}
L 4 240 550 600 550 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 700 0 0 {name=MP_din_b W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 840 0 0 {name=MN_din_b W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 700 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 340 840 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 280 640 0 0 {name=l3 lab=VDD}
N 280 640 340 640 {lab=VDD}
N 340 670 340 640 {lab=VDD}
N 120 770 260 770 {lab=DIN}
N 260 700 260 770 {lab=DIN}
N 260 770 260 840 {lab=DIN}
N 260 700 300 700 {lab=DIN}
N 260 840 300 840 {lab=DIN}
N 340 730 340 770 {lab=din_b}
N 340 770 340 810 {lab=din_b}
N 340 770 640 770 {lab=din_b}
N 340 870 340 1000 {lab=VSS}
C {lab_wire.sym} 600 770 0 0 {name=l4 lab=din_b}
T {twice the nfet
for equal edges} 440 682 0 0 0.2 0.2 {}
T {minimum, DIN settles
in the high half} 440 822 0 0 0.2 0.2 {}

T {WBL gate} 860 -120 0 0 0.3 0.3 {}
L 4 860 -90 1800 -90 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 60 0 0 {name=MP_wbl_data W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 60 0 0 {name=MP_wbl_enable W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MN_wbl_enable W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 300 0 0 {name=MN_wbl_data W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 60 0 0 {name=MP_wbl_pull W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 300 0 0 {name=MN_wbl_pull W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 60 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 1260 60 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 1260 200 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1260 300 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 1580 60 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 1580 300 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 1180 360 0 0 {name=l11 lab=VSS}
N 920 0 1260 0 {lab=VDD}
N 1260 0 1580 0 {lab=VDD}
N 920 30 920 0 {lab=VDD}
N 1260 30 1260 0 {lab=VDD}
N 1580 30 1580 0 {lab=VDD}
N 1140 200 1220 200 {lab=WDEN}
N 1140 60 1140 200 {lab=WDEN}
N 1140 60 1220 60 {lab=WDEN}
N 920 90 920 130 {lab=wbl_pull_n}
N 920 130 1260 130 {lab=wbl_pull_n}
N 1260 90 1260 130 {lab=wbl_pull_n}
N 1260 170 1260 130 {lab=wbl_pull_n}
N 1260 130 1460 130 {lab=wbl_pull_n}
N 1460 60 1460 130 {lab=wbl_pull_n}
N 1460 130 1460 300 {lab=wbl_pull_n}
N 1460 60 1540 60 {lab=wbl_pull_n}
N 1460 300 1540 300 {lab=wbl_pull_n}
N 1260 230 1260 270 {lab=wbl_gate_mid}
N 1580 90 1580 130 {lab=wbl_pull}
N 1580 130 1580 270 {lab=wbl_pull}
N 1580 130 1820 130 {lab=wbl_pull}
N 1260 330 1260 360 {lab=VSS}
N 1580 330 1580 360 {lab=VSS}
N 1180 360 1260 360 {lab=VSS}
N 1260 360 1580 360 {lab=VSS}
N 1580 360 1940 360 {lab=VSS}
C {lab_wire.sym} 1260 250 0 1 {name=l12 lab=wbl_gate_mid}
C {lab_wire.sym} 1440 130 0 0 {name=l13 lab=wbl_pull_n}
C {lab_wire.sym} 1800 130 0 0 {name=l14 lab=wbl_pull}
T {minimum, one
inverter load} 1020 42 0 0 0.2 0.2 {}
T {minimum, keeps the
WDEN load light} 1360 42 0 0 0.2 0.2 {}
T {minimum, keeps the
WDEN load light} 1360 182 0 0 0.2 0.2 {}
T {minimum, one
inverter load} 1360 282 0 0 0.2 0.2 {}
T {twice the nfet
for equal edges} 1680 42 0 0 0.2 0.2 {}
T {minimum, three
small gates} 1680 282 0 0 0.2 0.2 {}

T {WBL output on VDDA} 1840 -120 0 0 0.3 0.3 {}
L 4 1840 -90 2300 -90 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 60 0 0 {name=MP_wbl W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=MN_wbl_top W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 300 0 0 {name=MN_wbl_bottom W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 60 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 1940 200 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 1940 300 0 1 {name=l17 lab=VSS}
N 1940 30 1940 -40 {lab=VDDA}
N 1940 -40 2300 -40 {lab=VDDA}
N 1820 60 1820 130 {lab=wbl_pull}
N 1820 130 1820 200 {lab=wbl_pull}
N 1820 200 1820 300 {lab=wbl_pull}
N 1820 60 1900 60 {lab=wbl_pull}
N 1820 200 1900 200 {lab=wbl_pull}
N 1820 300 1900 300 {lab=wbl_pull}
N 1940 90 1940 130 {lab=WBL}
N 1940 130 1940 170 {lab=WBL}
N 1940 130 2300 130 {lab=WBL}
N 1940 230 1940 270 {lab=wbl_stack}
N 1940 330 1940 360 {lab=VSS}
C {lab_wire.sym} 1940 250 0 1 {name=l18 lab=wbl_stack}
T {restores WBL to vdda
within the high half} 2040 42 0 0 0.2 0.2 {}
T {narrow stack for hold leakage,
WDEN to bitline under 0.5 ns} 2040 182 0 0 0.2 0.2 {}
T {narrow stack for hold leakage,
WDEN to bitline under 0.5 ns} 2040 282 0 0 0.2 0.2 {}
T {Both stack devices take the gated data, not WDEN and DIN, so that two
devices are off in series in hold whatever the value of DIN.} 1840 390 0 0 0.2 0.2 {}

T {WBLB gate} 860 520 0 0 0.3 0.3 {}
L 4 860 550 1800 550 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MP_wblb_data W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 700 0 0 {name=MP_wblb_enable W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 840 0 0 {name=MN_wblb_enable W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 940 0 0 {name=MN_wblb_data W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 700 0 0 {name=MP_wblb_pull W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 940 0 0 {name=MN_wblb_pull W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 700 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1260 700 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1260 840 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1260 940 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1580 700 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1580 940 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 860 640 0 0 {name=l41 lab=VDD}
N 860 640 920 640 {lab=VDD}
N 920 640 1260 640 {lab=VDD}
N 1260 640 1580 640 {lab=VDD}
N 920 670 920 640 {lab=VDD}
N 1260 670 1260 640 {lab=VDD}
N 1580 670 1580 640 {lab=VDD}
N 1140 840 1220 840 {lab=WDEN}
N 1140 700 1140 840 {lab=WDEN}
N 1140 700 1220 700 {lab=WDEN}
N 920 730 920 770 {lab=wblb_pull_n}
N 920 770 1260 770 {lab=wblb_pull_n}
N 1260 730 1260 770 {lab=wblb_pull_n}
N 1260 810 1260 770 {lab=wblb_pull_n}
N 1260 770 1460 770 {lab=wblb_pull_n}
N 1460 700 1460 770 {lab=wblb_pull_n}
N 1460 770 1460 940 {lab=wblb_pull_n}
N 1460 700 1540 700 {lab=wblb_pull_n}
N 1460 940 1540 940 {lab=wblb_pull_n}
N 1260 870 1260 910 {lab=wblb_gate_mid}
N 1580 730 1580 770 {lab=wblb_pull}
N 1580 770 1580 910 {lab=wblb_pull}
N 1580 770 1820 770 {lab=wblb_pull}
N 1260 970 1260 1000 {lab=VSS}
N 1580 970 1580 1000 {lab=VSS}
N 0 1000 340 1000 {lab=VSS}
N 340 1000 1260 1000 {lab=VSS}
N 1260 1000 1580 1000 {lab=VSS}
N 1580 1000 1940 1000 {lab=VSS}
C {lab_wire.sym} 1260 890 0 1 {name=l32 lab=wblb_gate_mid}
C {lab_wire.sym} 1440 770 0 0 {name=l33 lab=wblb_pull_n}
C {lab_wire.sym} 1800 770 0 0 {name=l34 lab=wblb_pull}
T {minimum, one
inverter load} 1020 682 0 0 0.2 0.2 {}
T {minimum, keeps the
WDEN load light} 1360 682 0 0 0.2 0.2 {}
T {minimum, keeps the
WDEN load light} 1360 822 0 0 0.2 0.2 {}
T {minimum, one
inverter load} 1360 922 0 0 0.2 0.2 {}
T {twice the nfet
for equal edges} 1680 682 0 0 0.2 0.2 {}
T {minimum, three
small gates} 1680 922 0 0 0.2 0.2 {}

T {WBLB output on VDDA} 1840 520 0 0 0.3 0.3 {}
L 4 1840 550 2300 550 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 700 0 0 {name=MP_wblb W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 840 0 0 {name=MN_wblb_top W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 940 0 0 {name=MN_wblb_bottom W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 700 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 1940 840 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1940 940 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1880 600 0 0 {name=l42 lab=VDDA}
N 1880 600 1940 600 {lab=VDDA}
N 1940 670 1940 600 {lab=VDDA}
N 1820 700 1820 770 {lab=wblb_pull}
N 1820 770 1820 840 {lab=wblb_pull}
N 1820 840 1820 940 {lab=wblb_pull}
N 1820 700 1900 700 {lab=wblb_pull}
N 1820 840 1900 840 {lab=wblb_pull}
N 1820 940 1900 940 {lab=wblb_pull}
N 1940 730 1940 770 {lab=WBLB}
N 1940 770 1940 810 {lab=WBLB}
N 1940 770 2300 770 {lab=WBLB}
N 1940 870 1940 910 {lab=wblb_stack}
N 1940 970 1940 1000 {lab=VSS}
C {lab_wire.sym} 1940 890 0 1 {name=l38 lab=wblb_stack}
T {restores WBLB to vdda
within the high half} 2040 682 0 0 0.2 0.2 {}
T {narrow stack for hold leakage,
WDEN to bitline under 0.5 ns} 2040 822 0 0 0.2 0.2 {}
T {narrow stack for hold leakage,
WDEN to bitline under 0.5 ns} 2040 922 0 0 0.2 0.2 {}
