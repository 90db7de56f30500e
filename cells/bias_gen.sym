v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VBN dir=out}
L 4 -140 -40 -120 -40 {}
T {VBN} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VREFP dir=in}
L 4 -140 0 -120 0 {}
T {VREFP} -115 -6 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=VSSA dir=inout}
L 4 140 -40 120 -40 {}
T {VSSA} 115 -46 0 1 0.2 0.2 {}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} -40 90 0 0 0.25 0.25 {}
