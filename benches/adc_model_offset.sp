* adc_model_offset: residual offset after autozero of 40 adc_slice instances, each with its own mismatch draw

* SUPPLIES AND TAPS
* Every slice takes tap 32 on both sides through the string's own 160 ohm, so its threshold is zero.
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vtap tapsrc 0 {vcm}
Vrefp vrefp 0 {vrefp}

* CLOCK
* CLK is low at the operating point and rises at tclk and every tper after it.
.param tper=3.3333n tclk=0.5n tr=50p
Vclk clks 0 PULSE(0 {vdd} {tclk-tr/2} {tr} {tr} {tper/2-tr} {tper})
Rclk clks clk 50
Xclock clk vinp vinn phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vdda vssa clock_gen
Xbias vbn vrefp vssa bias_gen

* INPUT
* Cycle 1 sees -20 mV, as the first comparison of comparator_offset, and only serves to
* lift PHI1X. Cycles 2 and 3 are read at vlow and vhigh. vlow lies below nearly every offset,
* so that both read cycles follow a low decision, as the bisection of comparator_offset does,
* and both inputs stay close enough to the offsets for the regeneration to be linear when read.
.param previous=-0.02 vlow=-0.004 vhigh=0.002
.param tin2={tclk+tper/2+0.4n} tin3={tin2+tper}
Vinp inps 0 PWL(0 {vcm+previous/2} {tin2} {vcm+previous/2} {tin2+60p} {vcm+vlow/2} {tin3} {vcm+vlow/2} {tin3+60p} {vcm+vhigh/2})
Vinn inns 0 PWL(0 {vcm-previous/2} {tin2} {vcm-previous/2} {tin2+60p} {vcm-vlow/2} {tin3} {vcm-vlow/2} {tin3+60p} {vcm-vhigh/2})
Rinp inps vinp 25
Rinn inns vinn 25

* SLICES
.subckt unit vinp vinn tap phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa
Rrefp tap refp 160
Rrefn tap refn 160
Rrlo tap rlo 160
Rrhi tap rhi 160
Xslice vinp vinn refp refn rlo rhi phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp outn vdda vssa adc_slice
Xlatch outp outn q qb vdda vssa sr_latch
.ends
Xunit1 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit2 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit3 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit4 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit5 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit6 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit7 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit8 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit9 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit10 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit11 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit12 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit13 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit14 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit15 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit16 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit17 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit18 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit19 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit20 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit21 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit22 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit23 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit24 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit25 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit26 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit27 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit28 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit29 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit30 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit31 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit32 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit33 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit34 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit35 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit36 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit37 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit38 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit39 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit
Xunit40 vinp vinn tapsrc phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn vdda vssa unit

* ARRAY LOAD
* The other 23 slices of the array load the lines. They share one mismatch draw, which does not
* matter for a load.
Rtapl tapsrc tapl 7
Xload vinp vinn tapl tapl tapl tapl phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outpl outnl vdda vssa adc_slice m=23
Xwire1 phi1x 0 cparasitic C=300f
Xwire2 phi1b 0 cparasitic C=300f
Xwire3 phi2xp 0 cparasitic C=300f
Xwire4 phi2xn 0 cparasitic C=300f
Xwire5 phi2b 0 cparasitic C=300f
Xwire6 phi7b 0 cparasitic C=300f
Xwire7 phi8b 0 cparasitic C=300f
Xwire8 vinp 0 cparasitic C=300f
Xwire9 vinn 0 cparasitic C=300f

* OPERATING POINT
* The shunt of comparator_offset, without which mismatch samples lose their operating point at
* slow_cold, and the clock generator hints of comparator_timing, without which the operating
* point of the 40 slices takes a long gmin stepping. At slow_cold mismatch samples the direct
* solution still fails and gmin stepping fails after it, so gmin stepping is skipped and source
* stepping follows 100 direct iterations. On the slow_cold sample of seed 1 that took 31 s
* against 130 s, to the same operating point within 20 uV.
.option rshunt=1e12 itl1=100 gminsteps=0
.nodeset v(xunit1.q)=0 v(xunit1.qb)={vdd}
.nodeset v(xunit2.q)=0 v(xunit2.qb)={vdd}
.nodeset v(xunit3.q)=0 v(xunit3.qb)={vdd}
.nodeset v(xunit4.q)=0 v(xunit4.qb)={vdd}
.nodeset v(xunit5.q)=0 v(xunit5.qb)={vdd}
.nodeset v(xunit6.q)=0 v(xunit6.qb)={vdd}
.nodeset v(xunit7.q)=0 v(xunit7.qb)={vdd}
.nodeset v(xunit8.q)=0 v(xunit8.qb)={vdd}
.nodeset v(xunit9.q)=0 v(xunit9.qb)={vdd}
.nodeset v(xunit10.q)=0 v(xunit10.qb)={vdd}
.nodeset v(xunit11.q)=0 v(xunit11.qb)={vdd}
.nodeset v(xunit12.q)=0 v(xunit12.qb)={vdd}
.nodeset v(xunit13.q)=0 v(xunit13.qb)={vdd}
.nodeset v(xunit14.q)=0 v(xunit14.qb)={vdd}
.nodeset v(xunit15.q)=0 v(xunit15.qb)={vdd}
.nodeset v(xunit16.q)=0 v(xunit16.qb)={vdd}
.nodeset v(xunit17.q)=0 v(xunit17.qb)={vdd}
.nodeset v(xunit18.q)=0 v(xunit18.qb)={vdd}
.nodeset v(xunit19.q)=0 v(xunit19.qb)={vdd}
.nodeset v(xunit20.q)=0 v(xunit20.qb)={vdd}
.nodeset v(xunit21.q)=0 v(xunit21.qb)={vdd}
.nodeset v(xunit22.q)=0 v(xunit22.qb)={vdd}
.nodeset v(xunit23.q)=0 v(xunit23.qb)={vdd}
.nodeset v(xunit24.q)=0 v(xunit24.qb)={vdd}
.nodeset v(xunit25.q)=0 v(xunit25.qb)={vdd}
.nodeset v(xunit26.q)=0 v(xunit26.qb)={vdd}
.nodeset v(xunit27.q)=0 v(xunit27.qb)={vdd}
.nodeset v(xunit28.q)=0 v(xunit28.qb)={vdd}
.nodeset v(xunit29.q)=0 v(xunit29.qb)={vdd}
.nodeset v(xunit30.q)=0 v(xunit30.qb)={vdd}
.nodeset v(xunit31.q)=0 v(xunit31.qb)={vdd}
.nodeset v(xunit32.q)=0 v(xunit32.qb)={vdd}
.nodeset v(xunit33.q)=0 v(xunit33.qb)={vdd}
.nodeset v(xunit34.q)=0 v(xunit34.qb)={vdd}
.nodeset v(xunit35.q)=0 v(xunit35.qb)={vdd}
.nodeset v(xunit36.q)=0 v(xunit36.qb)={vdd}
.nodeset v(xunit37.q)=0 v(xunit37.qb)={vdd}
.nodeset v(xunit38.q)=0 v(xunit38.qb)={vdd}
.nodeset v(xunit39.q)=0 v(xunit39.qb)={vdd}
.nodeset v(xunit40.q)=0 v(xunit40.qb)={vdd}
.nodeset v(xclock.a1)={vdd} v(xclock.a1_s)={vdd} v(xclock.a2b)={vdd} v(xclock.a2bs)={vdd} v(xclock.a8_s)={vdd} v(xclock.b2)={vdd} v(xclock.c1)={vdd} v(xclock.e1)={vdd} v(xclock.e2)=0 v(xclock.e3)={vdd} v(xclock.f1)={vdd}
.nodeset v(xclock.f7)={vdd} v(xclock.r7)={vdd} v(xclock.f8)={vdd} v(xclock.g8)={vdd} v(xclock.h1)={vdd} v(xclock.h1_s)={vdd} v(xclock.h2n)={vdd} v(xclock.h2p)={vdd} v(xclock.k1)={vdd} v(xclock.kg)={vdd}
.nodeset v(xclock.n2)={vdd} v(xclock.r8)={vdd} v(xclock.t1)={vdd} v(xclock.t2n)={vdd} v(xclock.t2p)={vdd} v(xclock.w1)={vdd} v(xclock.w2n)={vdd} v(xclock.w2p)={vdd} v(xclock.x8)={vdd}
.nodeset v(xclock.x8_p)={vdd} v(xclock.y7)={vdd} v(xclock.cd1)={vdd} v(xclock.cd2)=0
.nodeset v(xclock.a2)=0 v(xclock.a2b_s)=0 v(xclock.a2bs_s)=0 v(xclock.a2bs_t)=0 v(xclock.a2f)=0 v(xclock.a2s)=0 v(xclock.a8)=0 v(xclock.b1)=0 v(xclock.c2)=0
.nodeset v(xclock.d1)=0 v(xclock.d7)=0 v(xclock.d8)=0 v(xclock.f2)=0 v(xclock.k2n)=0 v(xclock.k2p)=0 v(xclock.kb)=0 v(xclock.kb_s)=0 v(xclock.kg_s)=0
.nodeset v(xclock.m2b)=0 v(xclock.m2n)=0 v(xclock.m2p)=0 v(xclock.n1)=0 v(xclock.x8_s)=0 v(xclock.y7_s)=0 v(xclock.z7)=0

* SOLVER
* Trapezoidal integration with reltol=1e-3 and steps up to 100 ps take a third of the CPU time
* of gear at 1e-4. On 10 slices at tt the offset moved by 0.02 mV. KLU takes 30 % off again: on
* the 40 slices at tt the mean offset moved by 0.005 mV and the sigma by 0.001 mV.
.option method=trap reltol=1e-3 klu

* READING
* Y-X of every slice is read in cycles 2 and 3, 150 ps after PHI7B has fallen through VDDA/2
* (adc_model_blocks.tcl). S7 has then stopped injecting and the regeneration has not left its
* linear range, so the input at which Y-X would vanish is the slice's offset, charge injection
* of all switches included. The read still misses part of the systematic offset. At tt and
* slow_cold without mismatch the bisection of comparator_offset finds -0.74 and -1.37 mV and
* this deck -0.54 and -0.94 mV. On the circuit of comparator_offset with its seeds 1 to 3 at
* slow_cold the same read followed the bisection within 0.15 mV once that shift was taken out.
.csparam vdd={vdd} tper={tper} tclk={tclk} vlow={vlow} vhigh={vhigh}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save vdda phi7b
+ xunit1.xslice.x xunit1.xslice.y
+ xunit2.xslice.x xunit2.xslice.y
+ xunit3.xslice.x xunit3.xslice.y
+ xunit4.xslice.x xunit4.xslice.y
+ xunit5.xslice.x xunit5.xslice.y
+ xunit6.xslice.x xunit6.xslice.y
+ xunit7.xslice.x xunit7.xslice.y
+ xunit8.xslice.x xunit8.xslice.y
+ xunit9.xslice.x xunit9.xslice.y
+ xunit10.xslice.x xunit10.xslice.y
+ xunit11.xslice.x xunit11.xslice.y
+ xunit12.xslice.x xunit12.xslice.y
+ xunit13.xslice.x xunit13.xslice.y
+ xunit14.xslice.x xunit14.xslice.y
+ xunit15.xslice.x xunit15.xslice.y
+ xunit16.xslice.x xunit16.xslice.y
+ xunit17.xslice.x xunit17.xslice.y
+ xunit18.xslice.x xunit18.xslice.y
+ xunit19.xslice.x xunit19.xslice.y
+ xunit20.xslice.x xunit20.xslice.y
+ xunit21.xslice.x xunit21.xslice.y
+ xunit22.xslice.x xunit22.xslice.y
+ xunit23.xslice.x xunit23.xslice.y
+ xunit24.xslice.x xunit24.xslice.y
+ xunit25.xslice.x xunit25.xslice.y
+ xunit26.xslice.x xunit26.xslice.y
+ xunit27.xslice.x xunit27.xslice.y
+ xunit28.xslice.x xunit28.xslice.y
+ xunit29.xslice.x xunit29.xslice.y
+ xunit30.xslice.x xunit30.xslice.y
+ xunit31.xslice.x xunit31.xslice.y
+ xunit32.xslice.x xunit32.xslice.y
+ xunit33.xslice.x xunit33.xslice.y
+ xunit34.xslice.x xunit34.xslice.y
+ xunit35.xslice.x xunit35.xslice.y
+ xunit36.xslice.x xunit36.xslice.y
+ xunit37.xslice.x xunit37.xslice.y
+ xunit38.xslice.x xunit38.xslice.y
+ xunit39.xslice.x xunit39.xslice.y
+ xunit40.xslice.x xunit40.xslice.y
let tstop = tclk + 2*tper + 1.5n
tran 20p $&tstop 0 100p
let start2 = tclk + tper
let start3 = tclk + 2*tper
echo window 2 $&start2
echo window 3 $&start3
echo window 4 $&tstop
echo inputs $&vlow $&vhigh
wrdata offset_waves.txt all
.endc
.end
