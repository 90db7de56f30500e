v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -220 120 -220 {}
L 4 120 -220 120 220 {}
L 4 120 220 -120 220 {}
L 4 -120 220 -120 -220 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=VINP dir=in}
L 4 -140 -180 -120 -180 {}
T {VINP} -115 -186 0 0 0.2 0.2 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=VINN dir=in}
L 4 -140 -140 -120 -140 {}
T {VINN} -115 -146 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=REFP dir=in}
L 4 -140 -100 -120 -100 {}
T {REFP} -115 -106 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=REFN dir=in}
L 4 -140 -60 -120 -60 {}
T {REFN} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=RLO dir=inout}
L 4 -140 -20 -120 -20 {}
T {RLO} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=RHI dir=inout}
L 4 -140 20 -120 20 {}
T {RHI} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=PHI1X dir=in}
L 4 -140 60 -120 60 {}
T {PHI1X} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=PHI1B dir=in}
L 4 -140 100 -120 100 {}
T {PHI1B} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=PHI2XP dir=in}
L 4 -140 140 -120 140 {}
T {PHI2XP} -115 134 0 0 0.2 0.2 {}
B 5 137.5 -182.5 142.5 -177.5 {name=PHI2XN dir=in}
L 4 140 -180 120 -180 {}
T {PHI2XN} 115 -186 0 1 0.2 0.2 {}
B 5 137.5 -142.5 142.5 -137.5 {name=PHI2B dir=in}
L 4 140 -140 120 -140 {}
T {PHI2B} 115 -146 0 1 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=PHI7B dir=in}
L 4 140 -100 120 -100 {}
T {PHI7B} 115 -106 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=PHI8B dir=in}
L 4 140 -60 120 -60 {}
T {PHI8B} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=VBN dir=in}
L 4 140 -20 120 -20 {}
T {VBN} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=OUTP dir=out}
L 4 140 20 120 20 {}
T {OUTP} 115 14 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=OUTN dir=out}
L 4 140 60 120 60 {}
T {OUTN} 115 54 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=VDDA dir=inout}
L 4 140 100 120 100 {}
T {VDDA} 115 94 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=VSSA dir=inout}
L 4 140 140 120 140 {}
T {VSSA} 115 134 0 1 0.2 0.2 {}
T {@symname} -40 -240 0 0 0.25 0.25 {}
T {@name} -40 230 0 0 0.25 0.25 {}
