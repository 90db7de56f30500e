v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p0 lab=VINP}
C {ipin.sym} -400 -760 0 0 {name=p1 lab=VINN}
C {ipin.sym} -400 -720 0 0 {name=p2 lab=REFP}
C {ipin.sym} -400 -680 0 0 {name=p3 lab=REFN}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=RLO}
C {iopin.sym} -400 -600 0 0 {name=p5 lab=RHI}
C {ipin.sym} -400 -560 0 0 {name=p6 lab=PHI1X}
C {ipin.sym} -400 -520 0 0 {name=p7 lab=PHI1B}
C {ipin.sym} -400 -480 0 0 {name=p8 lab=PHI2XP}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=PHI2XN}
C {ipin.sym} -400 -400 0 0 {name=p10 lab=PHI2B}
C {ipin.sym} -400 -360 0 0 {name=p11 lab=PHI7B}
C {ipin.sym} -400 -320 0 0 {name=p12 lab=PHI8B}
C {ipin.sym} -400 -280 0 0 {name=p13 lab=VBN}
C {opin.sym} -400 -240 0 0 {name=p14 lab=OUTP}
C {opin.sym} -400 -200 0 0 {name=p15 lab=OUTN}
C {iopin.sym} -400 -160 0 0 {name=p16 lab=VDDA}
C {iopin.sym} -400 -120 0 0 {name=p17 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=S1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VINP}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PHI2XP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=P}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {S1 bootstrapped from VINP, nearly constant Vgs keeps the track delay flat; narrow, because the bootstrap draws its gate charge from the line} -60 60 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=S2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=PHI2XN}
C {lab_pin.sym} 340 30 0 1 {name=l7 sig_type=std_logic lab=Q}
C {lab_pin.sym} 340 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {S2 as S1, from VINN} 260 60 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=S1D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 sig_type=std_logic lab=P}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 660 30 0 1 {name=l11 sig_type=std_logic lab=P}
C {lab_pin.sym} 660 0 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {half of S1 against kickback} 580 60 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=S2D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 sig_type=std_logic lab=Q}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 980 30 0 1 {name=l15 sig_type=std_logic lab=Q}
C {lab_pin.sym} 980 0 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {half of S2} 900 60 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=S3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 sig_type=std_logic lab=REFP}
C {lab_pin.sym} 1260 0 0 0 {name=l18 sig_type=std_logic lab=PHI1X}
C {lab_pin.sym} 1300 30 0 1 {name=l19 sig_type=std_logic lab=P}
C {lab_pin.sym} 1300 0 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {S3 on the boosted line, 2 um because at a 0.8 V tap it has about 0.25 V of overdrive at slow_cold} 1220 60 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=S4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 sig_type=std_logic lab=REFN}
C {lab_pin.sym} 1580 0 0 0 {name=l22 sig_type=std_logic lab=PHI1X}
C {lab_pin.sym} 1620 30 0 1 {name=l23 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1620 0 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {S4 as S3} 1540 60 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1920 0 0 0 {name=C1 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l25 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1920 30 0 0 {name=l26 sig_type=std_logic lab=P}
T {C1 60 fF for alpha and kT/C, bottom plate on P} 1860 60 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 2240 0 0 0 {name=C2 model=cap_cmim w=6.3e-6 l=6.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 -30 0 0 {name=l27 sig_type=std_logic lab=G2}
C {lab_pin.sym} 2240 30 0 0 {name=l28 sig_type=std_logic lab=Q}
T {C2 as C1} 2180 60 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1 l=0.4u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 260 0 0 {name=l30 sig_type=std_logic lab=G1}
C {lab_pin.sym} 20 290 0 1 {name=l31 sig_type=std_logic lab=CS}
C {lab_pin.sym} 20 260 0 1 {name=l32 sig_type=std_logic lab=VSSA}
T {M1 4 um2 for offset, L 0.4 lowers Vth at ss cold} -60 320 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=M2 l=0.4u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l33 sig_type=std_logic lab=Y}
C {lab_pin.sym} 300 260 0 0 {name=l34 sig_type=std_logic lab=G2}
C {lab_pin.sym} 340 290 0 1 {name=l35 sig_type=std_logic lab=CS}
C {lab_pin.sym} 340 260 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {M2 as M1} 260 320 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=M5 l=0.3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l37 sig_type=std_logic lab=CS}
C {lab_pin.sym} 620 260 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 660 290 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 660 260 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {tail, twice the bias cell diode, wide so it drops little at slow_cold, short to keep VBN light} 580 320 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=M3 l=0.2u w=5.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 940 260 0 0 {name=l42 sig_type=std_logic lab=Y}
C {lab_pin.sym} 980 290 0 1 {name=l43 sig_type=std_logic lab=X}
C {lab_pin.sym} 980 260 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {M3 sets the loop gain with S7, L 0.2 keeps X light for regeneration} 900 320 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=M4 l=0.2u w=5.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1260 260 0 0 {name=l46 sig_type=std_logic lab=X}
C {lab_pin.sym} 1300 290 0 1 {name=l47 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1300 260 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {M4 as M3} 1220 320 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=S5 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l49 sig_type=std_logic lab=G1}
C {lab_pin.sym} 1580 260 0 0 {name=l50 sig_type=std_logic lab=PHI1X}
C {lab_pin.sym} 1620 290 0 1 {name=l51 sig_type=std_logic lab=X}
C {lab_pin.sym} 1620 260 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {S5 on the boosted line clears the gate within autozero; short and narrow for little injection} 1540 320 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 260 0 0 {name=S6 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 1 {name=l53 sig_type=std_logic lab=G2}
C {lab_pin.sym} 1900 260 0 0 {name=l54 sig_type=std_logic lab=PHI1X}
C {lab_pin.sym} 1940 290 0 1 {name=l55 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1940 260 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {S6 as S5} 1860 320 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 260 0 0 {name=S5D l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 1 {name=l57 sig_type=std_logic lab=G1}
C {lab_pin.sym} 2220 260 0 0 {name=l58 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 2260 290 0 1 {name=l59 sig_type=std_logic lab=G1}
C {lab_pin.sym} 2260 260 0 1 {name=l60 sig_type=std_logic lab=VSSA}
T {on the plain phase, full width to match the boosted swing of S5} 2180 320 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=S6D l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l61 sig_type=std_logic lab=G2}
C {lab_pin.sym} -20 520 0 0 {name=l62 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 20 550 0 1 {name=l63 sig_type=std_logic lab=G2}
C {lab_pin.sym} 20 520 0 1 {name=l64 sig_type=std_logic lab=VSSA}
T {as S5D} -60 580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=S7 l=0.3u w=1.04u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l65 sig_type=std_logic lab=X}
C {lab_pin.sym} 300 520 0 0 {name=l66 sig_type=std_logic lab=PHI7B}
C {lab_pin.sym} 340 550 0 1 {name=l67 sig_type=std_logic lab=Y}
C {lab_pin.sym} 340 520 0 1 {name=l68 sig_type=std_logic lab=VSSA}
T {S7 sees the Vgs of M3 so R7 tracks 1/gmP, loop gain 0.8 at tt} 260 580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=S8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l69 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 520 0 0 {name=l70 sig_type=std_logic lab=PHI8B}
C {lab_pin.sym} 660 550 0 1 {name=l71 sig_type=std_logic lab=Y}
C {lab_pin.sym} 660 520 0 1 {name=l72 sig_type=std_logic lab=VSSA}
T {S8 holds X-Y at zero while the line settles; S9A and S9B clear the latched swing} 580 580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=S9A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l73 sig_type=std_logic lab=X}
C {lab_pin.sym} 940 520 0 0 {name=l74 sig_type=std_logic lab=PHI8B}
C {lab_pin.sym} 980 550 0 1 {name=l75 sig_type=std_logic lab=N9}
C {lab_pin.sym} 980 520 0 1 {name=l76 sig_type=std_logic lab=VSSA}
T {with S9, pulls X to VSSA in the first PHI8B window, which S8 alone cannot do against the latched pair at slow_cold} 900 580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=S9B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l77 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1260 520 0 0 {name=l78 sig_type=std_logic lab=PHI8B}
C {lab_pin.sym} 1300 550 0 1 {name=l79 sig_type=std_logic lab=N9}
C {lab_pin.sym} 1300 520 0 1 {name=l80 sig_type=std_logic lab=VSSA}
T {as S9A, for Y} 1220 580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=S9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l81 sig_type=std_logic lab=N9}
C {lab_pin.sym} 1580 520 0 0 {name=l82 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 1620 550 0 1 {name=l83 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1620 520 0 1 {name=l84 sig_type=std_logic lab=VSSA}
T {conducts only while the comparison phase is off, so the second PHI8B window leaves X and Y alone} 1540 580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 520 0 0 {name=N1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 1 {name=l85 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1900 520 0 0 {name=l86 sig_type=std_logic lab=X}
C {lab_pin.sym} 1940 550 0 1 {name=l87 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1940 520 0 1 {name=l88 sig_type=std_logic lab=VDDA}
T {N1 switches 55 mV or more above VDDA/2 at every corner} 1860 580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 520 0 0 {name=N1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 490 0 1 {name=l89 sig_type=std_logic lab=XB}
C {lab_pin.sym} 2220 520 0 0 {name=l90 sig_type=std_logic lab=X}
C {lab_pin.sym} 2260 550 0 1 {name=l91 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2260 520 0 1 {name=l92 sig_type=std_logic lab=VSSA}
T {N1 weak pull-down for the high threshold} 2180 580 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=N2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 780 0 0 {name=l94 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 810 0 1 {name=l95 sig_type=std_logic lab=YB}
C {lab_pin.sym} 20 780 0 1 {name=l96 sig_type=std_logic lab=VDDA}
T {N2 as N1} -60 840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=N2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l97 sig_type=std_logic lab=YB}
C {lab_pin.sym} 300 780 0 0 {name=l98 sig_type=std_logic lab=Y}
C {lab_pin.sym} 340 810 0 1 {name=l99 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 340 780 0 1 {name=l100 sig_type=std_logic lab=VSSA}
T {N2 as N1} 260 840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=N3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=l101 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 780 0 0 {name=l102 sig_type=std_logic lab=XB}
C {lab_pin.sym} 660 810 0 1 {name=l103 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 660 780 0 1 {name=l104 sig_type=std_logic lab=VDDA}
T {N3 drives the latch input} 580 840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=N3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 1 {name=l105 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 940 780 0 0 {name=l106 sig_type=std_logic lab=XB}
C {lab_pin.sym} 980 810 0 1 {name=l107 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 980 780 0 1 {name=l108 sig_type=std_logic lab=VSSA}
T {N3 drives the latch input} 900 840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 780 0 0 {name=N4P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 1 {name=l109 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1260 780 0 0 {name=l110 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1300 810 0 1 {name=l111 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1300 780 0 1 {name=l112 sig_type=std_logic lab=VDDA}
T {N4 as N3} 1220 840 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=N4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l113 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1580 780 0 0 {name=l114 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1620 810 0 1 {name=l115 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1620 780 0 1 {name=l116 sig_type=std_logic lab=VSSA}
T {N4 as N3} 1540 840 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1920 780 0 0 {name=RSEG w=20e-6 l=0.5e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 750 0 0 {name=l117 sig_type=std_logic lab=RHI}
C {lab_pin.sym} 1920 810 0 0 {name=l118 sig_type=std_logic lab=RLO}
T {string segment 10 ohm, wide for matching} 1860 840 0 0 0.16 0.16 {}
