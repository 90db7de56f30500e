* adc_model_timing: decision time against overdrive, comparison window, track delay, memory and edge errors of adc_slice in the array

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}

* CLOCK
* Cycles 1 to 5 run at 300 MS/s from a CLK rise at tclk. Cycles 6 and 7 stay high for thigh, so
* that the smallest overdrives still decide, and the run ends with cycle 7.
.param tper=3.3333n tclk=0.6n thigh=4n tr=50p
.param t2={tclk+tper} t3={t2+tper} t4={t3+tper} t5={t4+tper} t6={t5+tper}
.param t7={t6+thigh+tper/2} tstop={t7+thigh}
Vclk clks 0 PWL(0 0 {tclk-tr/2} 0 {tclk+tr/2} {vdd} {tclk+tper/2-tr/2} {vdd} {tclk+tper/2+tr/2} 0
+ {t2-tr/2} 0 {t2+tr/2} {vdd} {t2+tper/2-tr/2} {vdd} {t2+tper/2+tr/2} 0
+ {t3-tr/2} 0 {t3+tr/2} {vdd} {t3+tper/2-tr/2} {vdd} {t3+tper/2+tr/2} 0
+ {t4-tr/2} 0 {t4+tr/2} {vdd} {t4+tper/2-tr/2} {vdd} {t4+tper/2+tr/2} 0
+ {t5-tr/2} 0 {t5+tr/2} {vdd} {t5+tper/2-tr/2} {vdd} {t5+tper/2+tr/2} 0
+ {t6-tr/2} 0 {t6+tr/2} {vdd} {t6+thigh-tr/2} {vdd} {t6+thigh+tr/2} 0
+ {t7-tr/2} 0 {t7+tr/2} {vdd} {tstop} {vdd})
Rclk clks clk 50
Xclock clk vinp vinn phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vdda 0 clock_gen
Xbias vbn vrefp 0 bias_gen

* INPUT
* Each input is applied 0.4 ns after the CLK fall that ends the cycle before.
*   1      -416 mV    full scale negative
*   2      +387.5 mV  slice 63 at its threshold, and a full-scale step for slice 1
*   3      -387.5 mV  slice 1 at its threshold, and a full-scale step for slice 63
*   4, 5   VINP ramps at 0.1 V/ns with VINN mirrored about vcm, as in comparator_timing:
*          VINP crosses 0.4 V and VINN 0.8 V in cycle 4, both cross 0.6 V in cycle 5
*   6, 7   0 mV, where the decision slices see their overdrives
.param c1=-0.416 c2=0.3875 c3=-0.3875 slope=0.1e9 tcross=0.6n tramp=-0.3n tend=0.8n
.param tc2={tclk+tper/2+0.4n} tc3={t2+tper/2+0.4n} tc4={t3+tper/2+0.4n} tc5={t4+tper/2+0.4n} tc6={t5+tper/2+0.4n}
.param r4={0.4-slope*(tcross-tramp)} r5={0.6-slope*(tcross-tramp)}
.param e4={0.4+slope*tend} e5={0.6+slope*tend}
Vinp inps 0 PWL(0 {vcm+c1/2} {tc2} {vcm+c1/2} {tc2+60p} {vcm+c2/2} {tc3} {vcm+c2/2} {tc3+60p} {vcm+c3/2}
+ {tc4} {vcm+c3/2} {tc4+60p} {r4} {t4+tramp} {r4} {t4+tcross+tend} {e4}
+ {tc5} {e4} {tc5+60p} {r5} {t5+tramp} {r5} {t5+tcross+tend} {e5}
+ {tc6} {e5} {tc6+60p} {vcm})
Vinn inns 0 PWL(0 {vcm-c1/2} {tc2} {vcm-c1/2} {tc2+60p} {vcm-c2/2} {tc3} {vcm-c2/2} {tc3+60p} {vcm-c3/2}
+ {tc4} {vcm-c3/2} {tc4+60p} {2*vcm-r4} {t4+tramp} {2*vcm-r4} {t4+tcross+tend} {2*vcm-e4}
+ {tc5} {2*vcm-e4} {tc5+60p} {2*vcm-r5} {t5+tramp} {2*vcm-r5} {t5+tcross+tend} {2*vcm-e5}
+ {tc6} {2*vcm-e5} {tc6+60p} {vcm})
Rinp inps vinp 25
Rinn inns vinn 25

* EDGE SLICES
Xslice1 vinp vinn tap1 tap63 vrefn tap1 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp1 outn1 vdda 0 adc_slice
Xslice63 vinp vinn tap63 tap1 tap62 tap63 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp63 outn63 vdda 0 adc_slice
Xlatch1 outp1 outn1 q1 qb1 vdda 0 sr_latch
Xlatch63 outp63 outn63 q63 qb63 vdda 0 sr_latch

* DECISION SLICES
* Five slices with their own taps stand for slices 30 to 34. Decision slice k has its threshold
* at -odk in cycle 6 and at +odk in cycle 7, so it sees +odk and then -odk. The taps flip in
* the comparison phase of cycle 6, while S3 and S4 are open. They also take out shift, the mean
* offset of the offset deck, which the run sets, because at the smallest overdrives the
* systematic offset of a slice would otherwise decide both cycles the same way.
.param od1=0.0003 od2=0.001 od3=0.003 od4=0.01 od5=0.1
.param shift=0
.param tflip={t6+1n}
Vdecp1 decps1 0 PWL(0 {vcm-(od1+shift)/2} {tflip} {vcm-(od1+shift)/2} {tflip+60p} {vcm+(od1-shift)/2})
Vdecn1 decns1 0 PWL(0 {vcm+(od1+shift)/2} {tflip} {vcm+(od1+shift)/2} {tflip+60p} {vcm-(od1-shift)/2})
Rdecp1 decps1 decp1 160
Rdecn1 decns1 decn1 160
Vdecp2 decps2 0 PWL(0 {vcm-(od2+shift)/2} {tflip} {vcm-(od2+shift)/2} {tflip+60p} {vcm+(od2-shift)/2})
Vdecn2 decns2 0 PWL(0 {vcm+(od2+shift)/2} {tflip} {vcm+(od2+shift)/2} {tflip+60p} {vcm-(od2-shift)/2})
Rdecp2 decps2 decp2 160
Rdecn2 decns2 decn2 160
Vdecp3 decps3 0 PWL(0 {vcm-(od3+shift)/2} {tflip} {vcm-(od3+shift)/2} {tflip+60p} {vcm+(od3-shift)/2})
Vdecn3 decns3 0 PWL(0 {vcm+(od3+shift)/2} {tflip} {vcm+(od3+shift)/2} {tflip+60p} {vcm-(od3-shift)/2})
Rdecp3 decps3 decp3 160
Rdecn3 decns3 decn3 160
Vdecp4 decps4 0 PWL(0 {vcm-(od4+shift)/2} {tflip} {vcm-(od4+shift)/2} {tflip+60p} {vcm+(od4-shift)/2})
Vdecn4 decns4 0 PWL(0 {vcm+(od4+shift)/2} {tflip} {vcm+(od4+shift)/2} {tflip+60p} {vcm-(od4-shift)/2})
Rdecp4 decps4 decp4 160
Rdecn4 decns4 decn4 160
Vdecp5 decps5 0 PWL(0 {vcm-(od5+shift)/2} {tflip} {vcm-(od5+shift)/2} {tflip+60p} {vcm+(od5-shift)/2})
Vdecn5 decns5 0 PWL(0 {vcm+(od5+shift)/2} {tflip} {vcm+(od5+shift)/2} {tflip+60p} {vcm-(od5-shift)/2})
Rdecp5 decps5 decp5 160
Rdecn5 decns5 decn5 160
Xdecision1 vinp vinn decp1 decn1 decp1 decp1 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outpd1 outnd1 vdda 0 adc_slice
Xdecision2 vinp vinn decp2 decn2 decp2 decp2 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outpd2 outnd2 vdda 0 adc_slice
Xdecision3 vinp vinn decp3 decn3 decp3 decp3 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outpd3 outnd3 vdda 0 adc_slice
Xdecision4 vinp vinn decp4 decn4 decp4 decp4 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outpd4 outnd4 vdda 0 adc_slice
Xdecision5 vinp vinn decp5 decn5 decp5 decp5 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outpd5 outnd5 vdda 0 adc_slice
Xdlatch1 outpd1 outnd1 qd1 qbd1 vdda 0 sr_latch
Xdlatch2 outpd2 outnd2 qd2 qbd2 vdda 0 sr_latch
Xdlatch3 outpd3 outnd3 qd3 qbd3 vdda 0 sr_latch
Xdlatch4 outpd4 outnd4 qd4 qbd4 vdda 0 sr_latch
Xdlatch5 outpd5 outnd5 qd5 qbd5 vdda 0 sr_latch

* THE OTHER 56 SLICES
* Slices 2-16, 17-29, 35-47 and 48-62 are lumped at their mean taps as four instances, which
* return the same charge to the input line as the 56 slices. A lumped slice has its string
* segment shorted, so the string below stays complete.
Xgroup1 vinp vinn tap9 tap55 tap9 tap9 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outpg1 outng1 vdda 0 adc_slice m=15
Xgroup2 vinp vinn tap23 tap41 tap23 tap23 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outpg2 outng2 vdda 0 adc_slice m=13
Xgroup3 vinp vinn tap41 tap23 tap41 tap41 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outpg3 outng3 vdda 0 adc_slice m=13
Xgroup4 vinp vinn tap55 tap9 tap55 tap55 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outpg4 outng4 vdda 0 adc_slice m=15
Xglatch1 outpg1 outng1 qg1 qbg1 vdda 0 sr_latch m=15
Xglatch2 outpg2 outng2 qg2 qbg2 vdda 0 sr_latch m=13
Xglatch3 outpg3 outng3 qg3 qbg3 vdda 0 sr_latch m=13
Xglatch4 outpg4 outng4 qg4 qbg4 vdda 0 sr_latch m=15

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
* Segments 1 and 63 are inside the edge slices. The others copy RSEG of adc_slice.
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
xseg32 tap32 tap31 0 rppd w={segw} l={segl} m=1 b={segb}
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
* Hints of the autozero state for every latch and the clock generator, as in comparator_timing
.nodeset v(q1)=0 v(qb1)={vdd} v(q63)=0 v(qb63)={vdd}
.nodeset v(qd1)=0 v(qbd1)={vdd} v(qd2)=0 v(qbd2)={vdd} v(qd3)=0 v(qbd3)={vdd} v(qd4)=0 v(qbd4)={vdd} v(qd5)=0 v(qbd5)={vdd}
.nodeset v(qg1)=0 v(qbg1)={vdd} v(qg2)=0 v(qbg2)={vdd} v(qg3)=0 v(qbg3)={vdd} v(qg4)=0 v(qbg4)={vdd}
.nodeset v(xclock.a1)={vdd} v(xclock.a1_s)={vdd} v(xclock.a2b)={vdd} v(xclock.a2bs)={vdd} v(xclock.a8_s)={vdd} v(xclock.b2)={vdd} v(xclock.c1)={vdd} v(xclock.e1)={vdd} v(xclock.e2)=0 v(xclock.e3)={vdd} v(xclock.f1)={vdd}
.nodeset v(xclock.f7)={vdd} v(xclock.r7)={vdd} v(xclock.f8)={vdd} v(xclock.g8)={vdd} v(xclock.h1)={vdd} v(xclock.h1_s)={vdd} v(xclock.h2n)={vdd} v(xclock.h2p)={vdd} v(xclock.k1)={vdd} v(xclock.kg)={vdd}
.nodeset v(xclock.n2)={vdd} v(xclock.r8)={vdd} v(xclock.t1)={vdd} v(xclock.t2n)={vdd} v(xclock.t2p)={vdd} v(xclock.w1)={vdd} v(xclock.w2n)={vdd} v(xclock.w2p)={vdd} v(xclock.x8)={vdd}
.nodeset v(xclock.x8_p)={vdd} v(xclock.y7)={vdd} v(xclock.cd1)={vdd} v(xclock.cd2)=0
.nodeset v(xclock.a2)=0 v(xclock.a2b_s)=0 v(xclock.a2bs_s)=0 v(xclock.a2bs_t)=0 v(xclock.a2f)=0 v(xclock.a2s)=0 v(xclock.a8)=0 v(xclock.b1)=0 v(xclock.c2)=0
.nodeset v(xclock.d1)=0 v(xclock.d7)=0 v(xclock.d8)=0 v(xclock.f2)=0 v(xclock.k2n)=0 v(xclock.k2p)=0 v(xclock.kb)=0 v(xclock.kb_s)=0 v(xclock.kg_s)=0
.nodeset v(xclock.m2b)=0 v(xclock.m2n)=0 v(xclock.m2p)=0 v(xclock.n1)=0 v(xclock.x8_s)=0 v(xclock.y7_s)=0 v(xclock.z7)=0


* SOLVER
* Trapezoidal integration with reltol=1e-3 and steps up to 100 ps take a third of the CPU time
* of gear at 1e-4. Against gear at tt, decision times moved by up to 40 ps (3 %), track delays
* by 3 ps, edge errors by 0.8 mV and the memory by 0.01 mV.
.option method=trap reltol=1e-3

.csparam vdd={vdd} tper={tper} tclk={tclk} thigh={thigh} tstop={tstop} c2={c2} c3={c3}
.csparam od1={od1} od2={od2} od3={od3} od4={od4} od5={od5}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save clk phi2xp phi7b phi8b vinp vinn inps inns vdda tap1 tap63
+ xslice1.p xslice1.q xslice63.p xslice63.q outp1 outn1 outp63 outn63
+ xslice1.x xslice1.y xslice63.x xslice63.y
+ xdecision3.p xdecision3.q
+ outpd1 outnd1 outpd2 outnd2 outpd3 outnd3 outpd4 outnd4 outpd5 outnd5
tran 20p $&tstop 0 100p

* PLAN FOR THE READING
let cycle = 1
while cycle < 7
  let start = tclk + (cycle - 1) * tper
  echo window $&cycle $&start
  let cycle = cycle + 1
end
let start = tclk + 5 * tper + thigh + tper / 2
echo window 7 $&start
echo window 8 $&tstop
echo edge xslice63 2 $&c2
echo edge xslice1 3 $&c3
echo memory xslice1 3 tap1 tap63
echo memory xslice63 4 tap63 tap1
echo track 4 0.4 vinp xdecision3.p rise inps
echo track 4 0.8 vinn xdecision3.q fall inns
echo track 5 0.6 vinp xdecision3.p rise inps
echo still 0.8 2 xslice63.p inps
echo still 0.4 2 xslice63.q inns
echo still 0.6 6 xdecision3.p inps
echo comparison 2 outp1 outn1 outp63 outn63
echo decision 1 6 $&od1
echo decision 1 7 -$&od1
echo decision 2 6 $&od2
echo decision 2 7 -$&od2
echo decision 3 6 $&od3
echo decision 3 7 -$&od3
echo decision 4 6 $&od4
echo decision 4 7 -$&od4
echo decision 5 6 $&od5
echo decision 5 7 -$&od5
wrdata timing_waves.txt all
.endc
.end
