v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -200 100 -200 {}
L 4 100 -200 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -200 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=SEL0 dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=SEL1 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=SEL2 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=SEL3 dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=SELB0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=SELB1 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=SELB2 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=SELB3 dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=HS dir=out}
B 5 57.5 -242.5 62.5 -237.5 {name=VDD dir=inout}
B 5 57.5 237.5 62.5 242.5 {name=VSS dir=inout}
L 7 -140 -140 -100 -140 {}
L 7 -140 -100 -100 -100 {}
L 7 -140 -60 -100 -60 {}
L 7 -140 -20 -100 -20 {}
L 7 -140 20 -100 20 {}
L 7 -140 60 -100 60 {}
L 7 -140 100 -100 100 {}
L 7 -140 140 -100 140 {}
L 7 100 0 140 0 {}
L 7 60 -240 60 -200 {}
L 7 60 200 60 240 {}
T {SEL0} -95 -147.5 0 0 0.2 0.2 {}
T {SELB0} -95 -107.5 0 0 0.2 0.2 {}
T {SEL1} -95 -67.5 0 0 0.2 0.2 {}
T {SELB1} -95 -27.5 0 0 0.2 0.2 {}
T {SEL2} -95 12.5 0 0 0.2 0.2 {}
T {SELB2} -95 52.5 0 0 0.2 0.2 {}
T {SEL3} -95 92.5 0 0 0.2 0.2 {}
T {SELB3} -95 132.5 0 0 0.2 0.2 {}
T {HS} 95 -7.5 0 1 0.2 0.2 {}
T {VDD} 65 -195 0 0 0.2 0.2 {}
T {VSS} 65 180 0 0 0.2 0.2 {}
T {string and
tap tree} 40 -20 0 0 0.2 0.2 {hcenter=true}
T {@symname} -100 205 0 0 0.2 0.2 {}
T {@name} -100 -225 0 0 0.2 0.2 {}
