v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -800 0 0 {name=p0 lab=VBN}
C {iopin.sym} -400 -760 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -720 0 0 {name=p2 lab=VSSA}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RREF w=0.5e-6 l=76e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=VBN}
T {about 39 kohm, 21 uA into the diode at tt; the slices stay within 50 to 200 uA over corners} -60 60 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MB l=0.5u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l3 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 0 0 0 {name=l4 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 340 30 0 1 {name=l5 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=VSSA}
T {diode, a fifth of each slice tail M5} 260 60 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CDEC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 30 0 0 {name=l8 sig_type=std_logic lab=VSSA}
T {holds VBN against the tails switching together} 580 60 0 0 0.16 0.16 {}
