v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -800 0 0 {name=p0 lab=VBN}
C {ipin.sym} -400 -760 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -400 -720 0 0 {name=p2 lab=VSSA}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RREF w=0.5e-6 l=12.5e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VBN}
T {about 6 kohm from the 0.8 V reference, not from VDDA, which would spread the bias over supply; 54 uA at tt} -60 60 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MB l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l3 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 0 0 0 {name=l4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 340 30 0 1 {name=l5 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=VSSA}
T {diode, half of each slice tail M5, low impedance so that VBN settles within a few periods under 63 tail gates} 260 60 0 0 0.16 0.16 {}
