v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -160 120 -160 {}
L 4 120 -160 120 160 {}
L 4 120 160 -120 160 {}
L 4 -120 160 -120 -160 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=CLK dir=in}
L 4 -140 -120 -120 -120 {}
T {CLK} -115 -126 0 0 0.2 0.2 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VINP dir=in}
L 4 -140 -80 -120 -80 {}
T {VINP} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VINN dir=in}
L 4 -140 -40 -120 -40 {}
T {VINN} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=PHI1X dir=out}
L 4 -140 0 -120 0 {}
T {PHI1X} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=PHI1B dir=out}
L 4 -140 40 -120 40 {}
T {PHI1B} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=PHI2XP dir=out}
L 4 -140 80 -120 80 {}
T {PHI2XP} -115 74 0 0 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=PHI2XN dir=out}
L 4 140 -120 120 -120 {}
T {PHI2XN} 115 -126 0 1 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=PHI2B dir=out}
L 4 140 -80 120 -80 {}
T {PHI2B} 115 -86 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=PHI7B dir=out}
L 4 140 -40 120 -40 {}
T {PHI7B} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=PHI8B dir=out}
L 4 140 0 120 0 {}
T {PHI8B} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=VDDA dir=inout}
L 4 140 40 120 40 {}
T {VDDA} 115 34 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=VSSA dir=inout}
L 4 140 80 120 80 {}
T {VSSA} 115 74 0 1 0.2 0.2 {}
T {@symname} -40 -180 0 0 0.25 0.25 {}
T {@name} -40 170 0 0 0.25 0.25 {}
