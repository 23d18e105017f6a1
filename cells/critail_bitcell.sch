v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
critail_bitcell.sch    shared-current 10T cell, tail outside
============================================================} -900 -660 0 0 0.3 0.3 {}
C {ipin.sym} -900 -420 0 0 {name=p1 lab=WWL}
C {ipin.sym} -900 -460 0 0 {name=p2 lab=RWL}
C {iopin.sym} -460 -540 3 0 {name=p3 lab=WBL}
C {iopin.sym} 460 -540 3 0 {name=p4 lab=WBLB}
C {iopin.sym} 1000 -540 3 0 {name=p5 lab=RBL}
C {iopin.sym} -900 260 2 0 {name=p6 lab=VG}
C {iopin.sym} -900 -360 2 0 {name=p7 lab=VDDA}
C {iopin.sym} -900 320 2 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -200 -200 0 1 {name=M3 W=0.42 L=0.5 nf=1 mult=1 body=VDDA ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 200 -200 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 body=VDDA ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -200 150 0 1 {name=M1 W=3 L=0.15 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 150 0 0 {name=M2 W=3 L=0.15 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -440 -60 0 1 {name=M5 W=0.42 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 440 -60 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -200 0 1 {name=M7 W=0.42 L=0.5 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 840 100 0 0 {name=M8 W=3 L=0.15 nf=2 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 980 -60 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -900 -460 900 -460 {lab=RWL}
N 900 -460 960 -460 {lab=RWL}
N 900 -460 900 -200 {lab=RWL}
N 960 -460 960 -60 {lab=RWL}
N -900 -420 -420 -420 {lab=WWL}
N -420 -420 420 -420 {lab=WWL}
N -420 -420 -420 -60 {lab=WWL}
N 420 -420 420 -60 {lab=WWL}
N -900 -360 -220 -360 {lab=VDDA}
N -220 -360 220 -360 {lab=VDDA}
N 220 -360 860 -360 {lab=VDDA}
N -220 -360 -220 -230 {lab=VDDA}
N 220 -360 220 -230 {lab=VDDA}
N 860 -360 860 -230 {lab=VDDA}
N -460 -540 -460 -90 {lab=WBL}
N 460 -540 460 -90 {lab=WBLB}
N 1000 -540 1000 -90 {lab=RBL}
N -220 -170 -220 -30 {lab=Q}
N -220 -30 -220 20 {lab=Q}
N -220 20 -220 120 {lab=Q}
N -460 -30 -220 -30 {lab=Q}
N -220 20 180 20 {lab=Q}
N 180 -200 180 20 {lab=Q}
N 180 20 180 150 {lab=Q}
N 220 -170 220 -30 {lab=QB}
N 220 -30 220 60 {lab=QB}
N 220 60 220 100 {lab=QB}
N 220 100 220 120 {lab=QB}
N 460 -30 220 -30 {lab=QB}
N 220 60 -180 60 {lab=QB}
N -180 -200 -180 60 {lab=QB}
N -180 60 -180 150 {lab=QB}
N 220 100 820 100 {lab=QB}
N 860 -170 860 0 {lab=A}
N 860 0 860 70 {lab=A}
N 860 0 1000 0 {lab=A}
N 1000 0 1000 -30 {lab=A}
N -900 260 -220 260 {lab=VG}
N -220 260 220 260 {lab=VG}
N 220 260 860 260 {lab=VG}
N -220 180 -220 260 {lab=VG}
N 220 180 220 260 {lab=VG}
N 860 130 860 260 {lab=VG}
N -900 320 1400 320 {lab=VSS}
C {lab_wire.sym} -320 -30 0 0 {name=l1 lab=Q}
C {lab_wire.sym} 340 -30 0 0 {name=l2 lab=QB}
C {lab_wire.sym} 940 0 0 0 {name=l3 lab=A}
T {The pull-ups M3 and M4 are strong enough for hold
SNM at 0.5 to 1 V across the cell. L 0.5 keeps their off
leakage under 0.5% of the cell leakage at fs_hot, where
L 0.35 gave 7%.} -160 -310 0 0 0.2 0.2 {}
T {The pull-downs M1 and M2 are wide and lvt, because
their channel leakage is the part that the tail gates,
and it must outweigh the n+ junction floor at fs_hot.
The two fingers share the drain to halve the junction
of the high node.} -160 110 0 0 0.2 0.2 {}
T {M5 is the minimum write access, about seven
times weaker than M1, so that a dummy read (WWL
high, both write bitlines at vdda) cannot flip
the cell.} -830 -80 0 0 0.2 0.2 {}
T {M6 as M5} 560 -70 0 0 0.2 0.2 {}
T {M7 pulls A up only while the row is read. It is
minimum width for a small ungated drain junction
on VDDA, and long so that M8 wins a read of a
stored 1.} 1110 -240 0 0 0.2 0.2 {}
T {M9 is a narrow read access, because the 16
read stacks of a row share one tail.} 1110 -80 0 0 0.2 0.2 {}
T {M8 is the read foot on the virtual ground VG,
wide and lvt like M1.} 1110 80 0 0 0.2 0.2 {}
