* comparator_timing: decision time, switch order, memory, track delay, gate stress and edge thresholds of adc_slice in the array

* SUPPLIES AND REFERENCES
* Slice 32, the bias cell and the clock generator each have their own supply for their currents.
Vdda vdda 0 {vdd}
Vddslice vddslice 0 {vdd}
Vddbias vddbias 0 {vdd}
Vddclock vddclock 0 {vdd}
Vddd vddd 0 {vddd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}

* CLOCK
* CLK rises at tclk and every tper after it, with 50 ps edges through 50 ohm. The first
* 0.6 ns of autozero start from the operating point.
.param tper=3.3333n tclk=0.6n
Vclk clks 0 PULSE(0 {vdd} {tclk-25p} 50p 50p {tper/2-50p} {tper})
Rclk clks clk 50
Xclock clk vinp vinn phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vddclock 0 clock_gen
Xbias vbn vrefp 0 bias_gen

* INPUT
* Cycle k compares from its CLK rise at tclk + (k-1) tper, and its differential input is
* applied 0.4 ns after the CLK fall that ends cycle k-1.
*   1  -416 mV    full scale negative
*   2  +387.5 mV  slice 63 at its threshold
*   3  -387.5 mV  slice 1 at its threshold
*   4  +416 mV    VINP at 0.808 V for slice 1 (gate stress, then memory)
*   5  -416 mV    VINP at 0.392 V for slice 63 (gate stress, then memory)
*   6  +3 mV      decision of slice 32
*   7, 8          VINP ramps at 0.1 V/ns, with VINN mirrored about vcm
* The ramps start 0.3 ns before the CLK rise. VINP crosses 0.4 V and VINN 0.8 V in cycle 7,
* and both cross 0.6 V in cycle 8, 0.6 ns after the CLK rise, near the end of the second
* PHI8B window, where the post reads the plates. The ramps go on until
* 0.8 ns after the crossing, because PHI8B falls up to 0.5 ns after it at slow_cold.
.param c1=-0.416 c2=0.3875 c3=-0.3875 c4=0.416 c5=-0.416 c6=0.003 slope=0.1e9 tcross=0.6n tramp=-0.3n tend=0.8n
.param tc2={tclk+0.5*tper+0.4n} tc3={tc2+tper} tc4={tc3+tper} tc5={tc4+tper} tc6={tc5+tper}
.param tc7={tc6+tper} tc8={tc7+tper} t7={tclk+6*tper} t8={t7+tper}
.param r7={0.4-slope*(tcross-tramp)} r8={0.6-slope*(tcross-tramp)}
.param e7={0.4+slope*tend} e8={0.6+slope*tend}
Vinp inpwl 0 PWL(0 {vcm+c1/2} {tc2} {vcm+c1/2} {tc2+60p} {vcm+c2/2} {tc3} {vcm+c2/2} {tc3+60p} {vcm+c3/2}
+ {tc4} {vcm+c3/2} {tc4+60p} {vcm+c4/2} {tc5} {vcm+c4/2} {tc5+60p} {vcm+c5/2} {tc6} {vcm+c5/2} {tc6+60p} {vcm+c6/2}
+ {tc7} {vcm+c6/2} {tc7+60p} {r7} {t7+tramp} {r7} {t7+tcross+tend} {e7}
+ {tc8} {e7} {tc8+60p} {r8} {t8+tramp} {r8} {t8+tcross+tend} {e8})
Vinn innpwl 0 PWL(0 {vcm-c1/2} {tc2} {vcm-c1/2} {tc2+60p} {vcm-c2/2} {tc3} {vcm-c2/2} {tc3+60p} {vcm-c3/2}
+ {tc4} {vcm-c3/2} {tc4+60p} {vcm-c4/2} {tc5} {vcm-c4/2} {tc5+60p} {vcm-c5/2} {tc6} {vcm-c5/2} {tc6+60p} {vcm-c6/2}
+ {tc7} {vcm-c6/2} {tc7+60p} {2*vcm-r7} {t7+tramp} {2*vcm-r7} {t7+tcross+tend} {2*vcm-e7}
+ {tc8} {2*vcm-e7} {tc8+60p} {2*vcm-r8} {t8+tramp} {2*vcm-r8} {t8+tcross+tend} {2*vcm-e8})

* The threshold search moves the input of cycle 2 (slice 63) and of cycle 3 (slice 1)
* with these pulses, which are zero in the main run.
Vshift63p inp63 inpwl PULSE(0 0 {tc2} 60p 60p {tper-60p} 1)
Vshift63n inn63 innpwl PULSE(0 0 {tc2} 60p 60p {tper-60p} 1)
Vshift1p inps inp63 PULSE(0 0 {tc3} 60p 60p {tper-60p} 1)
Vshift1n inns inn63 PULSE(0 0 {tc3} 60p 60p {tper-60p} 1)
Rinp inps vinp 25
Rinn inns vinn 25

* SLICES UNDER TEST
Xslice1 vinp vinn tap1 tap63 vrefn tap1 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp1 outn1 vdda 0 adc_slice
Xslice32 vinp vinn tap32 tap32 tap31 tap32 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp32 outn32 vddslice 0 adc_slice
Xslice63 vinp vinn tap63 tap1 tap62 tap63 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp63 outn63 vdda 0 adc_slice
Xlatch1 outp1 outn1 q1 qb1 vdda 0 sr_latch
Xlatch32 outp32 outn32 q32 qb32 vdda 0 sr_latch
Xlatch63 outp63 outn63 q63 qb63 vdda 0 sr_latch
Xbuf1 t0 q1 vddd 0 sg13g2_buf_1
Xbuf32 t31 q32 vddd 0 sg13g2_buf_1
Xbuf63 t62 q63 vddd 0 sg13g2_buf_1

* THE OTHER 60 SLICES
* Slices 2-16, 17-31, 33-47 and 48-62 are lumped as four instances of m=15 at their mean taps,
* which returns the same charge to the input line as the 60 slices. The deck
* comparator_timing_array.sp has all 63 and checks the edge thresholds of this one.
* A lumped slice has its string segment shorted, so the string below stays complete.
Xgroup1 vinp vinn tap9 tap55 tap9 tap9 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outpg1 outng1 vdda 0 adc_slice m=15
Xgroup2 vinp vinn tap24 tap40 tap24 tap24 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outpg2 outng2 vdda 0 adc_slice m=15
Xgroup3 vinp vinn tap40 tap24 tap40 tap40 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outpg3 outng3 vdda 0 adc_slice m=15
Xgroup4 vinp vinn tap55 tap9 tap55 tap55 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outpg4 outng4 vdda 0 adc_slice m=15
Xglatch1 outpg1 outng1 qg1 qbg1 vdda 0 sr_latch m=15
Xglatch2 outpg2 outng2 qg2 qbg2 vdda 0 sr_latch m=15
Xglatch3 outpg3 outng3 qg3 qbg3 vdda 0 sr_latch m=15
Xglatch4 outpg4 outng4 qg4 qbg4 vdda 0 sr_latch m=15
Xgbuf1 tg1 qg1 vddd 0 sg13g2_buf_1 m=15
Xgbuf2 tg2 qg2 vddd 0 sg13g2_buf_1 m=15
Xgbuf3 tg3 qg3 vddd 0 sg13g2_buf_1 m=15
Xgbuf4 tg4 qg4 vddd 0 sg13g2_buf_1 m=15

* LINE WIRE LOADS
* 32 rows of 9.38 fF on every line, as in adc_array
Xwire1 phi1x 0 cparasitic C=9.38f m=32
Xwire2 phi1b 0 cparasitic C=9.38f m=32
Xwire3 phi2xp 0 cparasitic C=9.38f m=32
Xwire4 phi2xn 0 cparasitic C=9.38f m=32
Xwire5 phi2b 0 cparasitic C=9.38f m=32
Xwire6 phi7b 0 cparasitic C=9.38f m=32
Xwire7 phi8b 0 cparasitic C=9.38f m=32
Xwire8 vinp 0 cparasitic C=9.38f m=32
Xwire9 vinn 0 cparasitic C=9.38f m=32
Xwire10 vbn 0 cparasitic C=9.38f m=32

* STRING
* Segments 1, 32 and 63 are inside the slices under test. The others copy RSEG of adc_slice.
.param segw=20u segl=0.5u segb=0
xseg2 tap2 tap1 0 rppd w={segw} l={segl} m=1 b={segb}
xseg3 tap3 tap2 0 rppd w={segw} l={segl} m=1 b={segb}
xseg4 tap4 tap3 0 rppd w={segw} l={segl} m=1 b={segb}
xseg5 tap5 tap4 0 rppd w={segw} l={segl} m=1 b={segb}
xseg6 tap6 tap5 0 rppd w={segw} l={segl} m=1 b={segb}
xseg7 tap7 tap6 0 rppd w={segw} l={segl} m=1 b={segb}
xseg8 tap8 tap7 0 rppd w={segw} l={segl} m=1 b={segb}
xseg9 tap9 tap8 0 rppd w={segw} l={segl} m=1 b={segb}
xseg10 tap10 tap9 0 rppd w={segw} l={segl} m=1 b={segb}
xseg11 tap11 tap10 0 rppd w={segw} l={segl} m=1 b={segb}
xseg12 tap12 tap11 0 rppd w={segw} l={segl} m=1 b={segb}
xseg13 tap13 tap12 0 rppd w={segw} l={segl} m=1 b={segb}
xseg14 tap14 tap13 0 rppd w={segw} l={segl} m=1 b={segb}
xseg15 tap15 tap14 0 rppd w={segw} l={segl} m=1 b={segb}
xseg16 tap16 tap15 0 rppd w={segw} l={segl} m=1 b={segb}
xseg17 tap17 tap16 0 rppd w={segw} l={segl} m=1 b={segb}
xseg18 tap18 tap17 0 rppd w={segw} l={segl} m=1 b={segb}
xseg19 tap19 tap18 0 rppd w={segw} l={segl} m=1 b={segb}
xseg20 tap20 tap19 0 rppd w={segw} l={segl} m=1 b={segb}
xseg21 tap21 tap20 0 rppd w={segw} l={segl} m=1 b={segb}
xseg22 tap22 tap21 0 rppd w={segw} l={segl} m=1 b={segb}
xseg23 tap23 tap22 0 rppd w={segw} l={segl} m=1 b={segb}
xseg24 tap24 tap23 0 rppd w={segw} l={segl} m=1 b={segb}
xseg25 tap25 tap24 0 rppd w={segw} l={segl} m=1 b={segb}
xseg26 tap26 tap25 0 rppd w={segw} l={segl} m=1 b={segb}
xseg27 tap27 tap26 0 rppd w={segw} l={segl} m=1 b={segb}
xseg28 tap28 tap27 0 rppd w={segw} l={segl} m=1 b={segb}
xseg29 tap29 tap28 0 rppd w={segw} l={segl} m=1 b={segb}
xseg30 tap30 tap29 0 rppd w={segw} l={segl} m=1 b={segb}
xseg31 tap31 tap30 0 rppd w={segw} l={segl} m=1 b={segb}
xseg33 tap33 tap32 0 rppd w={segw} l={segl} m=1 b={segb}
xseg34 tap34 tap33 0 rppd w={segw} l={segl} m=1 b={segb}
xseg35 tap35 tap34 0 rppd w={segw} l={segl} m=1 b={segb}
xseg36 tap36 tap35 0 rppd w={segw} l={segl} m=1 b={segb}
xseg37 tap37 tap36 0 rppd w={segw} l={segl} m=1 b={segb}
xseg38 tap38 tap37 0 rppd w={segw} l={segl} m=1 b={segb}
xseg39 tap39 tap38 0 rppd w={segw} l={segl} m=1 b={segb}
xseg40 tap40 tap39 0 rppd w={segw} l={segl} m=1 b={segb}
xseg41 tap41 tap40 0 rppd w={segw} l={segl} m=1 b={segb}
xseg42 tap42 tap41 0 rppd w={segw} l={segl} m=1 b={segb}
xseg43 tap43 tap42 0 rppd w={segw} l={segl} m=1 b={segb}
xseg44 tap44 tap43 0 rppd w={segw} l={segl} m=1 b={segb}
xseg45 tap45 tap44 0 rppd w={segw} l={segl} m=1 b={segb}
xseg46 tap46 tap45 0 rppd w={segw} l={segl} m=1 b={segb}
xseg47 tap47 tap46 0 rppd w={segw} l={segl} m=1 b={segb}
xseg48 tap48 tap47 0 rppd w={segw} l={segl} m=1 b={segb}
xseg49 tap49 tap48 0 rppd w={segw} l={segl} m=1 b={segb}
xseg50 tap50 tap49 0 rppd w={segw} l={segl} m=1 b={segb}
xseg51 tap51 tap50 0 rppd w={segw} l={segl} m=1 b={segb}
xseg52 tap52 tap51 0 rppd w={segw} l={segl} m=1 b={segb}
xseg53 tap53 tap52 0 rppd w={segw} l={segl} m=1 b={segb}
xseg54 tap54 tap53 0 rppd w={segw} l={segl} m=1 b={segb}
xseg55 tap55 tap54 0 rppd w={segw} l={segl} m=1 b={segb}
xseg56 tap56 tap55 0 rppd w={segw} l={segl} m=1 b={segb}
xseg57 tap57 tap56 0 rppd w={segw} l={segl} m=1 b={segb}
xseg58 tap58 tap57 0 rppd w={segw} l={segl} m=1 b={segb}
xseg59 tap59 tap58 0 rppd w={segw} l={segl} m=1 b={segb}
xseg60 tap60 tap59 0 rppd w={segw} l={segl} m=1 b={segb}
xseg61 tap61 tap60 0 rppd w={segw} l={segl} m=1 b={segb}
xseg62 tap62 tap61 0 rppd w={segw} l={segl} m=1 b={segb}
xseg64 vrefp tap63 0 rppd w={segw} l={segl} m=1 b={segb}

* OPERATING POINT
* Each SR latch holds with both inputs low, so the operating point has a metastable solution.
* These hints put every latch and the clock generator in its autozero state, without
* which the operating point fails at slow_cold.
.nodeset v(q1)=0 v(qb1)={vdd} v(q32)=0 v(qb32)={vdd} v(q63)=0 v(qb63)={vdd}
.nodeset v(qg1)=0 v(qbg1)={vdd} v(qg2)=0 v(qbg2)={vdd} v(qg3)=0 v(qbg3)={vdd} v(qg4)=0 v(qbg4)={vdd}
.nodeset v(xclock.a1)={vdd} v(xclock.a1_s)={vdd} v(xclock.a2b)={vdd} v(xclock.a2bs)={vdd} v(xclock.a8_s)={vdd} v(xclock.b2)={vdd} v(xclock.c1)={vdd} v(xclock.e1)={vdd} v(xclock.e2)=0 v(xclock.e3)={vdd} v(xclock.f1)={vdd}
.nodeset v(xclock.f7)={vdd} v(xclock.r7)={vdd} v(xclock.f8)={vdd} v(xclock.g8)={vdd} v(xclock.h1)={vdd} v(xclock.h1_s)={vdd} v(xclock.h2n)={vdd} v(xclock.h2p)={vdd} v(xclock.k1)={vdd} v(xclock.kg)={vdd}
.nodeset v(xclock.n2)={vdd} v(xclock.r8)={vdd} v(xclock.t1)={vdd} v(xclock.t2n)={vdd} v(xclock.t2p)={vdd} v(xclock.w1)={vdd} v(xclock.w2n)={vdd} v(xclock.w2p)={vdd} v(xclock.x8)={vdd}
.nodeset v(xclock.x8_p)={vdd} v(xclock.y7)={vdd} v(xclock.cd1)={vdd} v(xclock.cd2)=0
.nodeset v(xclock.a2)=0 v(xclock.a2b_s)=0 v(xclock.a2bs_s)=0 v(xclock.a2bs_t)=0 v(xclock.a2f)=0 v(xclock.a2s)=0 v(xclock.a8)=0 v(xclock.b1)=0 v(xclock.c2)=0
.nodeset v(xclock.d1)=0 v(xclock.d7)=0 v(xclock.d8)=0 v(xclock.f2)=0 v(xclock.k2n)=0 v(xclock.k2p)=0 v(xclock.kb)=0 v(xclock.kb_s)=0 v(xclock.kg_s)=0
.nodeset v(xclock.m2b)=0 v(xclock.m2n)=0 v(xclock.m2p)=0 v(xclock.n1)=0 v(xclock.x8_s)=0 v(xclock.y7_s)=0 v(xclock.z7)=0

* SWITCH THRESHOLDS
* An NMOS switch conducts while its gate is a threshold above the lower of its two channel
* terminals. The threshold is the constant-current one: the gate-source voltage at which a
* reference device of the switch's size, with 50 mV across it and its body at ground,
* carries 100 nA x W/L. The table holds it at source levels from 0.2 to 1.0 V, which
* cover the taps, the input lines, the gates G1 and G2 and the reset level of X and Y.
* The sizes must follow cells/adc_slice.sch.
.param w1=2u l1=0.13u ng1=1
.param w3=2u l3=0.13u ng3=1
.param w5=1u l5=0.2u w7=1.04u l7=0.3u w8=2u l8=0.13u
Vvgs vgs 0 0
Vlevel1 level1 0 0.2
Vlevel2 level2 0 0.4
Vlevel3 level3 0 0.6
Vlevel4 level4 0 0.8
Vlevel5 level5 0 1.0
.subckt nref level vgs w=1u l=1u ng=1
Esource s 0 level 0 1
Vdrain d s 50m
Egate g s vgs 0 1
Xdevice d g s 0 sg13_lv_nmos w={w} l={l} ng={ng} m=1
.ends
Xs1_1 level1 vgs nref w={w1} l={l1} ng={ng1}
Xs1_2 level2 vgs nref w={w1} l={l1} ng={ng1}
Xs1_3 level3 vgs nref w={w1} l={l1} ng={ng1}
Xs1_4 level4 vgs nref w={w1} l={l1} ng={ng1}
Xs1_5 level5 vgs nref w={w1} l={l1} ng={ng1}
Xs3_1 level1 vgs nref w={w3} l={l3} ng={ng3}
Xs3_2 level2 vgs nref w={w3} l={l3} ng={ng3}
Xs3_3 level3 vgs nref w={w3} l={l3} ng={ng3}
Xs3_4 level4 vgs nref w={w3} l={l3} ng={ng3}
Xs3_5 level5 vgs nref w={w3} l={l3} ng={ng3}
Xs5_1 level1 vgs nref w={w5} l={l5} ng=1
Xs5_2 level2 vgs nref w={w5} l={l5} ng=1
Xs5_3 level3 vgs nref w={w5} l={l5} ng=1
Xs5_4 level4 vgs nref w={w5} l={l5} ng=1
Xs5_5 level5 vgs nref w={w5} l={l5} ng=1
Xs7_1 level1 vgs nref w={w7} l={l7} ng=1
Xs7_2 level2 vgs nref w={w7} l={l7} ng=1
Xs7_3 level3 vgs nref w={w7} l={l7} ng=1
Xs7_4 level4 vgs nref w={w7} l={l7} ng=1
Xs7_5 level5 vgs nref w={w7} l={l7} ng=1
Xs8_1 level1 vgs nref w={w8} l={l8} ng=1
Xs8_2 level2 vgs nref w={w8} l={l8} ng=1
Xs8_3 level3 vgs nref w={w8} l={l8} ng=1
Xs8_4 level4 vgs nref w={w8} l={l8} ng=1
Xs8_5 level5 vgs nref w={w8} l={l8} ng=1

.csparam vdd={vdd} tper={tper} tclk={tclk} tcross={tcross} tend={tend} tc2={tc2} tc3={tc3}
.csparam i1={100n*w1/l1} i3={100n*w3/l3} i5={100n*w5/l5} i7={100n*w7/l7} i8={100n*w8/l8}

.control
set noaskquit
set wr_singlescale
set wr_vecnames

* THRESHOLD TABLES
dc Vvgs 0 1.2 10m
meas dc vt when i(v.xs1_1.vdrain)=-$&i1
echo threshold s1 0.2 $&vt
meas dc vt when i(v.xs1_2.vdrain)=-$&i1
echo threshold s1 0.4 $&vt
meas dc vt when i(v.xs1_3.vdrain)=-$&i1
echo threshold s1 0.6 $&vt
meas dc vt when i(v.xs1_4.vdrain)=-$&i1
echo threshold s1 0.8 $&vt
meas dc vt when i(v.xs1_5.vdrain)=-$&i1
echo threshold s1 1.0 $&vt
meas dc vt when i(v.xs3_1.vdrain)=-$&i3
echo threshold s3 0.2 $&vt
meas dc vt when i(v.xs3_2.vdrain)=-$&i3
echo threshold s3 0.4 $&vt
meas dc vt when i(v.xs3_3.vdrain)=-$&i3
echo threshold s3 0.6 $&vt
meas dc vt when i(v.xs3_4.vdrain)=-$&i3
echo threshold s3 0.8 $&vt
meas dc vt when i(v.xs3_5.vdrain)=-$&i3
echo threshold s3 1.0 $&vt
meas dc vt when i(v.xs5_1.vdrain)=-$&i5
echo threshold s5 0.2 $&vt
meas dc vt when i(v.xs5_2.vdrain)=-$&i5
echo threshold s5 0.4 $&vt
meas dc vt when i(v.xs5_3.vdrain)=-$&i5
echo threshold s5 0.6 $&vt
meas dc vt when i(v.xs5_4.vdrain)=-$&i5
echo threshold s5 0.8 $&vt
meas dc vt when i(v.xs5_5.vdrain)=-$&i5
echo threshold s5 1.0 $&vt
meas dc vt when i(v.xs7_1.vdrain)=-$&i7
echo threshold s7 0.2 $&vt
meas dc vt when i(v.xs7_2.vdrain)=-$&i7
echo threshold s7 0.4 $&vt
meas dc vt when i(v.xs7_3.vdrain)=-$&i7
echo threshold s7 0.6 $&vt
meas dc vt when i(v.xs7_4.vdrain)=-$&i7
echo threshold s7 0.8 $&vt
meas dc vt when i(v.xs7_5.vdrain)=-$&i7
echo threshold s7 1.0 $&vt
meas dc vt when i(v.xs8_1.vdrain)=-$&i8
echo threshold s8 0.2 $&vt
meas dc vt when i(v.xs8_2.vdrain)=-$&i8
echo threshold s8 0.4 $&vt
meas dc vt when i(v.xs8_3.vdrain)=-$&i8
echo threshold s8 0.6 $&vt
meas dc vt when i(v.xs8_4.vdrain)=-$&i8
echo threshold s8 0.8 $&vt
meas dc vt when i(v.xs8_5.vdrain)=-$&i8
echo threshold s8 1.0 $&vt

* MAIN RUN
* Every inner node of the clock generator and of slices 1 and 63 is saved for the gate
* stress, which fails on a device with a node that is not saved.
save clk phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vinp vinn inps inns vbn vdda vddclock
+ tap1 tap32 tap63 outp1 outn1 outp32 outn32 outp63 outn63
+ i(vdda) i(vddslice) i(vddclock) i(vddbias)
+ xslice1.p xslice1.q xslice1.g1 xslice1.g2 xslice1.x xslice1.y xslice1.cs xslice1.xb xslice1.yb xslice1.n9
+ xslice32.p xslice32.q xslice32.g1 xslice32.g2 xslice32.x xslice32.y
+ xslice63.p xslice63.q xslice63.g1 xslice63.g2 xslice63.x xslice63.y xslice63.cs xslice63.xb xslice63.yb xslice63.n9
+ xclock.a1 xclock.a1_s xclock.a2 xclock.a2b xclock.a2b_s xclock.a2bs xclock.a2bs_s xclock.a2bs_t xclock.a2f xclock.a2s xclock.a8 xclock.a8_s xclock.b1
+ xclock.b2 xclock.c1 xclock.c2 xclock.d1 xclock.d7 xclock.d8 xclock.e1 xclock.e2 xclock.e3 xclock.f1 xclock.f2 xclock.f7 xclock.f8 xclock.g8 xclock.h1
+ xclock.h1_s xclock.h2n xclock.h2p xclock.k1 xclock.k2n xclock.k2p xclock.kb xclock.kb_s xclock.kg xclock.kg_s xclock.m1 xclock.m2b xclock.m2n
+ xclock.m2p xclock.n1 xclock.n2 xclock.r8 xclock.t1 xclock.t2n xclock.t2p xclock.w1 xclock.w2n xclock.w2p xclock.x8 xclock.x8_p xclock.x8_s
+ xclock.y7 xclock.y7_s xclock.z7 xclock.cd1 xclock.cd2 xclock.r7
let tstop = tclk + 7*tper + tcross + tend
tran 20p $&tstop
let start2 = tclk + tper
let start6 = tclk + 5*tper
let start7 = tclk + 6*tper

meas tran decision trig v(phi2xp) val={vdd/2} td=$&start6 rise=1 targ v(outp32) val={0.9*vdd} td=$&start6 rise=1
let decision_ns = decision * 1e9

meas tran idd avg i(Vdda) from=$&start2 to=$&start7
meas tran idd_slice avg i(Vddslice) from=$&start2 to=$&start7
meas tran idd_clock avg i(Vddclock) from=$&start2 to=$&start7
meas tran idd_bias avg i(Vddbias) from=$&start2 to=$&start7
let idd_ua = -1e6 * idd_slice
let idd_clock_ma = -1000 * idd_clock
let idd_ma = -1000 * (idd + idd_slice + idd_bias) + idd_clock_ma

* CYCLES FOR THE POST
* Slice 1 sees VINP at 0.808 V in cycle 4 and slice 63 sees 0.392 V in cycle 5, so gate
* stress is read over those cycles and memory at the CLK rise after each. Cycle 1 is not
* used for either, because PHI1X is not boosted in the operating point, so the autozero
* before cycle 1 leaves P and Q short of their taps.
let cycle = 1
while cycle < 10
  let start = tclk + (cycle - 1) * tper
  echo window $&cycle $&start
  let cycle = cycle + 1
end
foreach cycle 2 3 4 5 6
  foreach slice xslice1 xslice32 xslice63
    echo order $cycle $slice
  end
end
echo memory xslice1 5
echo memory xslice63 6
echo stress xslice1 4
echo stress xclock 4
echo stress xslice63 5
echo stress xclock 5
echo track 7 0.4 vinp xslice32.p rise inps
echo track 7 0.8 vinn xslice32.q fall inns
echo track 8 0.6 vinp xslice32.p rise inps
wrdata timing_waves.txt v(clk) v(phi1x) v(phi1b) v(phi2xp) v(phi2xn) v(phi2b) v(phi7b) v(phi8b)
+ v(vinp) v(vinn) v(inps) v(inns) v(vbn) v(vdda) v(vddclock)
+ v(tap1) v(tap32) v(tap63) v(outp1) v(outn1) v(outp32) v(outn32) v(outp63) v(outn63)
+ v(xslice1.p) v(xslice1.q) v(xslice1.g1) v(xslice1.g2) v(xslice1.x) v(xslice1.y) v(xslice1.cs) v(xslice1.xb) v(xslice1.yb) v(xslice1.n9)
+ v(xslice32.p) v(xslice32.q) v(xslice32.g1) v(xslice32.g2) v(xslice32.x) v(xslice32.y)
+ v(xslice63.p) v(xslice63.q) v(xslice63.g1) v(xslice63.g2) v(xslice63.x) v(xslice63.y) v(xslice63.cs) v(xslice63.xb) v(xslice63.yb) v(xslice63.n9)
+ v(xclock.a1) v(xclock.a1_s) v(xclock.a2) v(xclock.a2b) v(xclock.a2b_s) v(xclock.a2bs) v(xclock.a2bs_s) v(xclock.a2bs_t) v(xclock.a2f) v(xclock.a2s) v(xclock.a8) v(xclock.a8_s) v(xclock.b1)
+ v(xclock.b2) v(xclock.c1) v(xclock.c2) v(xclock.d1) v(xclock.d7) v(xclock.d8) v(xclock.e1) v(xclock.e2) v(xclock.e3) v(xclock.f1) v(xclock.f2) v(xclock.f7) v(xclock.f8) v(xclock.g8) v(xclock.h1)
+ v(xclock.h1_s) v(xclock.h2n) v(xclock.h2p) v(xclock.k1) v(xclock.k2n) v(xclock.k2p) v(xclock.kb) v(xclock.kb_s) v(xclock.kg) v(xclock.kg_s) v(xclock.m1) v(xclock.m2b) v(xclock.m2n)
+ v(xclock.m2p) v(xclock.n1) v(xclock.n2) v(xclock.r8) v(xclock.t1) v(xclock.t2n) v(xclock.t2p) v(xclock.w1) v(xclock.w2n) v(xclock.w2p) v(xclock.x8) v(xclock.x8_p) v(xclock.x8_s)
+ v(xclock.y7) v(xclock.y7_s) v(xclock.z7) v(xclock.cd1) v(xclock.cd2) v(xclock.r7)
print decision_ns idd_ua idd_ma idd_clock_ma

* EDGE THRESHOLDS
* Each search run repeats cycles 1 to 3 with the input of cycle 2 shifted by the guess for
* slice 63 and that of cycle 3 by the guess for slice 1, so each slice is searched after a
* sample of the other sign near full scale. The P-Q error e of a slice when PHI7B falls in
* its cycle of the main run sets its window, from e/2 - 24 mV to 2e + 24 mV, because the
* kick on the line grows with the input. The main run is the first probe, at no shift, and
* five halvings follow. A result within one step of an end of its window is not a
* threshold, so edge_threshold_found is then 0 and no threshold is printed. The decision
* is read from Y against X, because OUTP and OUTN of a slice this close to its threshold
* are often both still low at slow_cold.
let width = tper - 60p
let read63 = tclk + tper + 1.55n
let read1 = tclk + 2*tper + 1.55n
let stop = tclk + 2*tper + 1.6n
let start3 = start2 + tper
meas tran edge_time when v(phi7b)={vdd/2} td=$&start2 fall=1
meas tran edge_p find v(xslice63.p) at=$&edge_time
meas tran edge_q find v(xslice63.q) at=$&edge_time
meas tran edge_inp find v(inps) at=$&edge_time
meas tran edge_inn find v(inns) at=$&edge_time
let error = (edge_inp - edge_inn) - (edge_p - edge_q)
let near = error / 2 - 0.024
let far = 2 * error + 0.024
if error < 0
  let near = error / 2 + 0.024
  let far = 2 * error - 0.024
end
let low63 = near
let high63 = far
if far < near
  let low63 = far
  let high63 = near
end
let margin = (high63 - low63) / 64
set low63 = "$&low63"
set high63 = "$&high63"
set bottom63 = "$&low63"
set top63 = "$&high63"
set margin63 = "$&margin"
meas tran above find v(xslice63.y) at=$&read63
meas tran below find v(xslice63.x) at=$&read63
if ($low63 < 0) & ($high63 > 0)
  if above > below
    set high63 = "0"
  else
    set low63 = "0"
  end
end

meas tran edge_time when v(phi7b)={vdd/2} td=$&start3 fall=1
meas tran edge_p find v(xslice1.p) at=$&edge_time
meas tran edge_q find v(xslice1.q) at=$&edge_time
meas tran edge_inp find v(inps) at=$&edge_time
meas tran edge_inn find v(inns) at=$&edge_time
let error = (edge_inp - edge_inn) - (edge_p - edge_q)
let near = error / 2 - 0.024
let far = 2 * error + 0.024
if error < 0
  let near = error / 2 + 0.024
  let far = 2 * error - 0.024
end
let low1 = near
let high1 = far
if far < near
  let low1 = far
  let high1 = near
end
let margin = (high1 - low1) / 64
set low1 = "$&low1"
set high1 = "$&high1"
set bottom1 = "$&low1"
set top1 = "$&high1"
set margin1 = "$&margin"
meas tran above find v(xslice1.y) at=$&read1
meas tran below find v(xslice1.x) at=$&read1
if ($low1 < 0) & ($high1 > 0)
  if above > below
    set high1 = "0"
  else
    set low1 = "0"
  end
end

set width = "$&width"
set read63 = "$&read63"
set read1 = "$&read1"
set stop = "$&stop"
repeat 5
  let middle63 = ($low63 + $high63) / 2
  let middle1 = ($low1 + $high1) / 2
  let half63 = middle63 / 2
  let minus63 = -half63
  let half1 = middle1 / 2
  let minus1 = -half1
  set middle63 = "$&middle63"
  set middle1 = "$&middle1"
  alter @vshift63p[pulse] = [ 0 $&half63 $&tc2 60e-12 60e-12 $width 1 ]
  alter @vshift63n[pulse] = [ 0 $&minus63 $&tc2 60e-12 60e-12 $width 1 ]
  alter @vshift1p[pulse] = [ 0 $&half1 $&tc3 60e-12 60e-12 $width 1 ]
  alter @vshift1n[pulse] = [ 0 $&minus1 $&tc3 60e-12 60e-12 $width 1 ]
  tran 20p $stop
  meas tran above find v(xslice63.y) at=$read63
  meas tran below find v(xslice63.x) at=$read63
  if above > below
    set high63 = "$middle63"
  else
    set low63 = "$middle63"
  end
  meas tran above find v(xslice1.y) at=$read1
  meas tran below find v(xslice1.x) at=$read1
  if above > below
    set high1 = "$middle1"
  else
    set low1 = "$middle1"
  end
end
let edge_threshold_found = 1
if ($low63 < $bottom63 + $margin63) | ($high63 > $top63 - $margin63)
  let edge_threshold_found = 0
  echo edge threshold of slice 63 outside its search window, last bracket $low63 to $high63 V
end
if ($low1 < $bottom1 + $margin1) | ($high1 > $top1 - $margin1)
  let edge_threshold_found = 0
  echo edge threshold of slice 1 outside its search window, last bracket $low1 to $high1 V
end
print edge_threshold_found
if edge_threshold_found > 0
  let edge_threshold_63_mv = 1000 * ($low63 + $high63) / 2
  let edge_threshold_1_mv = 1000 * ($low1 + $high1) / 2
  let edge_threshold_mv = edge_threshold_63_mv
  if abs(edge_threshold_1_mv) > abs(edge_threshold_63_mv)
    let edge_threshold_mv = edge_threshold_1_mv
  end
  print edge_threshold_63_mv edge_threshold_1_mv edge_threshold_mv
end
.endc
.end
