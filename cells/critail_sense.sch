v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
critail_sense.sch    RBL precharge, skewed inverter and output latch
============================================================} -1000 -560 0 0 0.3 0.3 {}
C {iopin.sym} -1000 40 2 0 {name=p1 lab=RBL}
C {ipin.sym} -1000 -300 0 0 {name=p2 lab=PCHB}
C {ipin.sym} -1000 160 0 0 {name=p3 lab=LE}
C {ipin.sym} -1000 200 0 0 {name=p4 lab=LEB}
C {opin.sym} 1300 40 0 0 {name=p5 lab=DOUT}
C {iopin.sym} -1000 -440 2 0 {name=p6 lab=VDDA}
C {iopin.sym} 1300 -400 0 0 {name=p7 lab=VDD}
C {iopin.sym} 1300 400 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -800 -300 0 0 {name=MP_precharge W=1 L=0.15 nf=1 mult=1 body=VDDA ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} -500 -200 0 0 {name=MP_sense W=2 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} -500 200 0 0 {name=MN_sense W=0.42 L=4 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -250 0 0 {name=MP_in W=0.84 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -110 0 0 {name=MP_in_enable W=0.84 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 110 0 0 {name=MN_in_enable W=0.42 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 0 250 0 0 {name=MN_in W=0.42 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 520 -250 0 1 {name=MP_feedback W=0.42 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 520 -110 0 1 {name=MP_feedback_enable W=0.42 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 520 110 0 1 {name=MN_feedback_enable W=0.42 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 520 250 0 1 {name=MN_feedback W=0.42 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 800 110 0 0 {name=MN_out W=0.65 L=0.15 nf=1 mult=1 body=VSS ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 800 -110 0 0 {name=MP_out W=1.3 L=0.15 nf=1 mult=1 body=VDD ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -1000 -440 -780 -440 {lab=VDDA}
N -780 -440 -780 -330 {lab=VDDA}
N -1000 -300 -820 -300 {lab=PCHB}
N -1000 40 -780 40 {lab=RBL}
N -780 40 -520 40 {lab=RBL}
N -780 -270 -780 40 {lab=RBL}
N -520 -200 -520 40 {lab=RBL}
N -520 40 -520 200 {lab=RBL}
N -480 -170 -480 -40 {lab=sense_out}
N -480 -40 -480 170 {lab=sense_out}
N -480 -40 -100 -40 {lab=sense_out}
N -100 -250 -100 -40 {lab=sense_out}
N -100 -40 -100 250 {lab=sense_out}
N -100 -250 -20 -250 {lab=sense_out}
N -100 250 -20 250 {lab=sense_out}
N -480 -400 20 -400 {lab=VDD}
N 20 -400 500 -400 {lab=VDD}
N 500 -400 820 -400 {lab=VDD}
N 820 -400 1300 -400 {lab=VDD}
N -480 -400 -480 -230 {lab=VDD}
N 20 -400 20 -280 {lab=VDD}
N 500 -400 500 -280 {lab=VDD}
N 820 -400 820 -140 {lab=VDD}
N -480 400 20 400 {lab=VSS}
N 20 400 500 400 {lab=VSS}
N 500 400 820 400 {lab=VSS}
N 820 400 1300 400 {lab=VSS}
N -480 230 -480 400 {lab=VSS}
N 20 280 20 400 {lab=VSS}
N 500 280 500 400 {lab=VSS}
N 820 140 820 400 {lab=VSS}
N 20 -220 20 -140 {lab=in_p}
N 20 140 20 220 {lab=in_n}
N 500 -220 500 -140 {lab=feedback_p}
N 500 140 500 220 {lab=feedback_n}
N 20 -80 20 0 {lab=dout_b}
N 20 0 20 80 {lab=dout_b}
N 20 0 500 0 {lab=dout_b}
N 500 -80 500 0 {lab=dout_b}
N 500 0 500 80 {lab=dout_b}
N 500 0 780 0 {lab=dout_b}
N 780 -110 780 0 {lab=dout_b}
N 780 0 780 110 {lab=dout_b}
N 820 -80 820 40 {lab=DOUT}
N 820 40 820 80 {lab=DOUT}
N 820 40 940 40 {lab=DOUT}
N 940 40 980 40 {lab=DOUT}
N 980 40 1300 40 {lab=DOUT}
N 940 40 940 -250 {lab=DOUT}
N 940 -250 540 -250 {lab=DOUT}
N 980 40 980 250 {lab=DOUT}
N 980 250 540 250 {lab=DOUT}
C {lab_pin.sym} -20 -110 0 0 {name=l1 lab=LEB}
C {lab_pin.sym} -20 110 0 0 {name=l2 lab=LE}
C {lab_pin.sym} 540 -110 0 1 {name=l3 lab=LE}
C {lab_pin.sym} 540 110 0 1 {name=l4 lab=LEB}
C {lab_wire.sym} -260 -40 0 0 {name=l5 lab=sense_out}
C {lab_wire.sym} 20 -180 0 1 {name=l6 lab=in_p}
C {lab_wire.sym} 20 180 0 1 {name=l7 lab=in_n}
C {lab_wire.sym} 500 -180 0 1 {name=l8 lab=feedback_p}
C {lab_wire.sym} 500 180 0 1 {name=l9 lab=feedback_n}
C {lab_wire.sym} 300 0 0 0 {name=l10 lab=dout_b}
T {MP_precharge restores RBL within
1.3 ns of PCHB and keeps the PCHB
load light.} -765 -250 0 0 0.2 0.2 {}
T {MP_sense is the strong side. A wider pfet
adds RBL load for little trip point gain.} -390 -230 0 0 0.2 0.2 {}
T {MN_sense is long to raise the trip point, and it
still resets within the high half. The trip point
stops near 0.6 vdd at tt because the pfet threshold
sets its ceiling, so a longer nfet gains little.} -390 170 0 0 0.2 0.2 {}
T {The input pfets are twice the nfets.} 110 -260 0 0 0.2 0.2 {}
T {The input nfets are minimum, so that
the LE and sense_out loads stay light.} 110 230 0 0 0.2 0.2 {}
T {The feedback stack is minimum,
because it holds one node.} 580 -220 0 0 0.2 0.2 {}
T {MP_out is twice the nfet for equal edges.} 1000 -130 0 0 0.2 0.2 {}
T {MN_out drives the 10 fF pin load
with an edge under 0.2 ns.} 1000 90 0 0 0.2 0.2 {}
