* comparator_timing_array: edge thresholds of slices 1 and 63 in the whole array of 63 slices

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vddclock vddclock 0 {vdd}
Vddd vddd 0 {vddd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}

* CLOCK
.param tper=3.3333n tclk=0.6n
Vclk clks 0 PULSE(0 {vdd} {tclk-25p} 50p 50p {tper/2-50p} {tper})
Rclk clks clk 50
Xclock clk vinp vinn phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vddclock 0 clock_gen
Xbias vbn vdda 0 bias_gen

* INPUT
* The first three cycles of comparator_timing.sp: full scale negative, slice 63 at its
* threshold, then slice 1 at its threshold.
.param c1=-0.416 c2=0.3875 c3=-0.3875
.param tc2={tclk+0.5*tper+0.4n} tc3={tc2+tper}
Vinp inpwl 0 PWL(0 {vcm+c1/2} {tc2} {vcm+c1/2} {tc2+60p} {vcm+c2/2} {tc3} {vcm+c2/2} {tc3+60p} {vcm+c3/2})
Vinn innpwl 0 PWL(0 {vcm-c1/2} {tc2} {vcm-c1/2} {tc2+60p} {vcm-c2/2} {tc3} {vcm-c2/2} {tc3+60p} {vcm-c3/2})

* The threshold search moves the input of cycle 2 (slice 63) and of cycle 3 (slice 1)
* with these pulses, which are zero in the main run.
Vshift63p inp63 inpwl PULSE(0 0 {tc2} 60p 60p {tper-60p} 1)
Vshift63n inn63 innpwl PULSE(0 0 {tc2} 60p 60p {tper-60p} 1)
Vshift1p inps inp63 PULSE(0 0 {tc3} 60p 60p {tper-60p} 1)
Vshift1n inns inn63 PULSE(0 0 {tc3} 60p 60p {tper-60p} 1)
Rinp inps vinp 25
Rinn inns vinn 25

* ARRAY
* Slice k takes tap k and tap 64-k and holds the string segment from tap k-1 to tap k,
* as in adc_array. Every slice drives its own latch and encoder load.
Xslice1 vinp vinn tap1 tap63 vrefn tap1 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp1 outn1 vdda 0 adc_slice
Xslice2 vinp vinn tap2 tap62 tap1 tap2 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp2 outn2 vdda 0 adc_slice
Xslice3 vinp vinn tap3 tap61 tap2 tap3 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp3 outn3 vdda 0 adc_slice
Xslice4 vinp vinn tap4 tap60 tap3 tap4 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp4 outn4 vdda 0 adc_slice
Xslice5 vinp vinn tap5 tap59 tap4 tap5 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp5 outn5 vdda 0 adc_slice
Xslice6 vinp vinn tap6 tap58 tap5 tap6 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp6 outn6 vdda 0 adc_slice
Xslice7 vinp vinn tap7 tap57 tap6 tap7 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp7 outn7 vdda 0 adc_slice
Xslice8 vinp vinn tap8 tap56 tap7 tap8 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp8 outn8 vdda 0 adc_slice
Xslice9 vinp vinn tap9 tap55 tap8 tap9 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp9 outn9 vdda 0 adc_slice
Xslice10 vinp vinn tap10 tap54 tap9 tap10 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp10 outn10 vdda 0 adc_slice
Xslice11 vinp vinn tap11 tap53 tap10 tap11 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp11 outn11 vdda 0 adc_slice
Xslice12 vinp vinn tap12 tap52 tap11 tap12 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp12 outn12 vdda 0 adc_slice
Xslice13 vinp vinn tap13 tap51 tap12 tap13 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp13 outn13 vdda 0 adc_slice
Xslice14 vinp vinn tap14 tap50 tap13 tap14 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp14 outn14 vdda 0 adc_slice
Xslice15 vinp vinn tap15 tap49 tap14 tap15 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp15 outn15 vdda 0 adc_slice
Xslice16 vinp vinn tap16 tap48 tap15 tap16 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp16 outn16 vdda 0 adc_slice
Xslice17 vinp vinn tap17 tap47 tap16 tap17 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp17 outn17 vdda 0 adc_slice
Xslice18 vinp vinn tap18 tap46 tap17 tap18 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp18 outn18 vdda 0 adc_slice
Xslice19 vinp vinn tap19 tap45 tap18 tap19 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp19 outn19 vdda 0 adc_slice
Xslice20 vinp vinn tap20 tap44 tap19 tap20 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp20 outn20 vdda 0 adc_slice
Xslice21 vinp vinn tap21 tap43 tap20 tap21 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp21 outn21 vdda 0 adc_slice
Xslice22 vinp vinn tap22 tap42 tap21 tap22 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp22 outn22 vdda 0 adc_slice
Xslice23 vinp vinn tap23 tap41 tap22 tap23 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp23 outn23 vdda 0 adc_slice
Xslice24 vinp vinn tap24 tap40 tap23 tap24 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp24 outn24 vdda 0 adc_slice
Xslice25 vinp vinn tap25 tap39 tap24 tap25 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp25 outn25 vdda 0 adc_slice
Xslice26 vinp vinn tap26 tap38 tap25 tap26 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp26 outn26 vdda 0 adc_slice
Xslice27 vinp vinn tap27 tap37 tap26 tap27 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp27 outn27 vdda 0 adc_slice
Xslice28 vinp vinn tap28 tap36 tap27 tap28 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp28 outn28 vdda 0 adc_slice
Xslice29 vinp vinn tap29 tap35 tap28 tap29 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp29 outn29 vdda 0 adc_slice
Xslice30 vinp vinn tap30 tap34 tap29 tap30 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp30 outn30 vdda 0 adc_slice
Xslice31 vinp vinn tap31 tap33 tap30 tap31 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp31 outn31 vdda 0 adc_slice
Xslice32 vinp vinn tap32 tap32 tap31 tap32 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp32 outn32 vdda 0 adc_slice
Xslice33 vinp vinn tap33 tap31 tap32 tap33 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp33 outn33 vdda 0 adc_slice
Xslice34 vinp vinn tap34 tap30 tap33 tap34 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp34 outn34 vdda 0 adc_slice
Xslice35 vinp vinn tap35 tap29 tap34 tap35 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp35 outn35 vdda 0 adc_slice
Xslice36 vinp vinn tap36 tap28 tap35 tap36 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp36 outn36 vdda 0 adc_slice
Xslice37 vinp vinn tap37 tap27 tap36 tap37 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp37 outn37 vdda 0 adc_slice
Xslice38 vinp vinn tap38 tap26 tap37 tap38 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp38 outn38 vdda 0 adc_slice
Xslice39 vinp vinn tap39 tap25 tap38 tap39 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp39 outn39 vdda 0 adc_slice
Xslice40 vinp vinn tap40 tap24 tap39 tap40 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp40 outn40 vdda 0 adc_slice
Xslice41 vinp vinn tap41 tap23 tap40 tap41 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp41 outn41 vdda 0 adc_slice
Xslice42 vinp vinn tap42 tap22 tap41 tap42 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp42 outn42 vdda 0 adc_slice
Xslice43 vinp vinn tap43 tap21 tap42 tap43 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp43 outn43 vdda 0 adc_slice
Xslice44 vinp vinn tap44 tap20 tap43 tap44 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp44 outn44 vdda 0 adc_slice
Xslice45 vinp vinn tap45 tap19 tap44 tap45 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp45 outn45 vdda 0 adc_slice
Xslice46 vinp vinn tap46 tap18 tap45 tap46 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp46 outn46 vdda 0 adc_slice
Xslice47 vinp vinn tap47 tap17 tap46 tap47 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp47 outn47 vdda 0 adc_slice
Xslice48 vinp vinn tap48 tap16 tap47 tap48 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp48 outn48 vdda 0 adc_slice
Xslice49 vinp vinn tap49 tap15 tap48 tap49 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp49 outn49 vdda 0 adc_slice
Xslice50 vinp vinn tap50 tap14 tap49 tap50 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp50 outn50 vdda 0 adc_slice
Xslice51 vinp vinn tap51 tap13 tap50 tap51 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp51 outn51 vdda 0 adc_slice
Xslice52 vinp vinn tap52 tap12 tap51 tap52 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp52 outn52 vdda 0 adc_slice
Xslice53 vinp vinn tap53 tap11 tap52 tap53 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp53 outn53 vdda 0 adc_slice
Xslice54 vinp vinn tap54 tap10 tap53 tap54 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp54 outn54 vdda 0 adc_slice
Xslice55 vinp vinn tap55 tap9 tap54 tap55 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp55 outn55 vdda 0 adc_slice
Xslice56 vinp vinn tap56 tap8 tap55 tap56 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp56 outn56 vdda 0 adc_slice
Xslice57 vinp vinn tap57 tap7 tap56 tap57 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp57 outn57 vdda 0 adc_slice
Xslice58 vinp vinn tap58 tap6 tap57 tap58 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp58 outn58 vdda 0 adc_slice
Xslice59 vinp vinn tap59 tap5 tap58 tap59 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp59 outn59 vdda 0 adc_slice
Xslice60 vinp vinn tap60 tap4 tap59 tap60 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp60 outn60 vdda 0 adc_slice
Xslice61 vinp vinn tap61 tap3 tap60 tap61 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp61 outn61 vdda 0 adc_slice
Xslice62 vinp vinn tap62 tap2 tap61 tap62 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp62 outn62 vdda 0 adc_slice
Xslice63 vinp vinn tap63 tap1 tap62 tap63 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp63 outn63 vdda 0 adc_slice
Xlatch1 outp1 outn1 q1 qb1 vdda 0 sr_latch
Xlatch2 outp2 outn2 q2 qb2 vdda 0 sr_latch
Xlatch3 outp3 outn3 q3 qb3 vdda 0 sr_latch
Xlatch4 outp4 outn4 q4 qb4 vdda 0 sr_latch
Xlatch5 outp5 outn5 q5 qb5 vdda 0 sr_latch
Xlatch6 outp6 outn6 q6 qb6 vdda 0 sr_latch
Xlatch7 outp7 outn7 q7 qb7 vdda 0 sr_latch
Xlatch8 outp8 outn8 q8 qb8 vdda 0 sr_latch
Xlatch9 outp9 outn9 q9 qb9 vdda 0 sr_latch
Xlatch10 outp10 outn10 q10 qb10 vdda 0 sr_latch
Xlatch11 outp11 outn11 q11 qb11 vdda 0 sr_latch
Xlatch12 outp12 outn12 q12 qb12 vdda 0 sr_latch
Xlatch13 outp13 outn13 q13 qb13 vdda 0 sr_latch
Xlatch14 outp14 outn14 q14 qb14 vdda 0 sr_latch
Xlatch15 outp15 outn15 q15 qb15 vdda 0 sr_latch
Xlatch16 outp16 outn16 q16 qb16 vdda 0 sr_latch
Xlatch17 outp17 outn17 q17 qb17 vdda 0 sr_latch
Xlatch18 outp18 outn18 q18 qb18 vdda 0 sr_latch
Xlatch19 outp19 outn19 q19 qb19 vdda 0 sr_latch
Xlatch20 outp20 outn20 q20 qb20 vdda 0 sr_latch
Xlatch21 outp21 outn21 q21 qb21 vdda 0 sr_latch
Xlatch22 outp22 outn22 q22 qb22 vdda 0 sr_latch
Xlatch23 outp23 outn23 q23 qb23 vdda 0 sr_latch
Xlatch24 outp24 outn24 q24 qb24 vdda 0 sr_latch
Xlatch25 outp25 outn25 q25 qb25 vdda 0 sr_latch
Xlatch26 outp26 outn26 q26 qb26 vdda 0 sr_latch
Xlatch27 outp27 outn27 q27 qb27 vdda 0 sr_latch
Xlatch28 outp28 outn28 q28 qb28 vdda 0 sr_latch
Xlatch29 outp29 outn29 q29 qb29 vdda 0 sr_latch
Xlatch30 outp30 outn30 q30 qb30 vdda 0 sr_latch
Xlatch31 outp31 outn31 q31 qb31 vdda 0 sr_latch
Xlatch32 outp32 outn32 q32 qb32 vdda 0 sr_latch
Xlatch33 outp33 outn33 q33 qb33 vdda 0 sr_latch
Xlatch34 outp34 outn34 q34 qb34 vdda 0 sr_latch
Xlatch35 outp35 outn35 q35 qb35 vdda 0 sr_latch
Xlatch36 outp36 outn36 q36 qb36 vdda 0 sr_latch
Xlatch37 outp37 outn37 q37 qb37 vdda 0 sr_latch
Xlatch38 outp38 outn38 q38 qb38 vdda 0 sr_latch
Xlatch39 outp39 outn39 q39 qb39 vdda 0 sr_latch
Xlatch40 outp40 outn40 q40 qb40 vdda 0 sr_latch
Xlatch41 outp41 outn41 q41 qb41 vdda 0 sr_latch
Xlatch42 outp42 outn42 q42 qb42 vdda 0 sr_latch
Xlatch43 outp43 outn43 q43 qb43 vdda 0 sr_latch
Xlatch44 outp44 outn44 q44 qb44 vdda 0 sr_latch
Xlatch45 outp45 outn45 q45 qb45 vdda 0 sr_latch
Xlatch46 outp46 outn46 q46 qb46 vdda 0 sr_latch
Xlatch47 outp47 outn47 q47 qb47 vdda 0 sr_latch
Xlatch48 outp48 outn48 q48 qb48 vdda 0 sr_latch
Xlatch49 outp49 outn49 q49 qb49 vdda 0 sr_latch
Xlatch50 outp50 outn50 q50 qb50 vdda 0 sr_latch
Xlatch51 outp51 outn51 q51 qb51 vdda 0 sr_latch
Xlatch52 outp52 outn52 q52 qb52 vdda 0 sr_latch
Xlatch53 outp53 outn53 q53 qb53 vdda 0 sr_latch
Xlatch54 outp54 outn54 q54 qb54 vdda 0 sr_latch
Xlatch55 outp55 outn55 q55 qb55 vdda 0 sr_latch
Xlatch56 outp56 outn56 q56 qb56 vdda 0 sr_latch
Xlatch57 outp57 outn57 q57 qb57 vdda 0 sr_latch
Xlatch58 outp58 outn58 q58 qb58 vdda 0 sr_latch
Xlatch59 outp59 outn59 q59 qb59 vdda 0 sr_latch
Xlatch60 outp60 outn60 q60 qb60 vdda 0 sr_latch
Xlatch61 outp61 outn61 q61 qb61 vdda 0 sr_latch
Xlatch62 outp62 outn62 q62 qb62 vdda 0 sr_latch
Xlatch63 outp63 outn63 q63 qb63 vdda 0 sr_latch
Xbuf1 t0 q1 vddd 0 sg13g2_buf_1
Xbuf2 t1 q2 vddd 0 sg13g2_buf_1
Xbuf3 t2 q3 vddd 0 sg13g2_buf_1
Xbuf4 t3 q4 vddd 0 sg13g2_buf_1
Xbuf5 t4 q5 vddd 0 sg13g2_buf_1
Xbuf6 t5 q6 vddd 0 sg13g2_buf_1
Xbuf7 t6 q7 vddd 0 sg13g2_buf_1
Xbuf8 t7 q8 vddd 0 sg13g2_buf_1
Xbuf9 t8 q9 vddd 0 sg13g2_buf_1
Xbuf10 t9 q10 vddd 0 sg13g2_buf_1
Xbuf11 t10 q11 vddd 0 sg13g2_buf_1
Xbuf12 t11 q12 vddd 0 sg13g2_buf_1
Xbuf13 t12 q13 vddd 0 sg13g2_buf_1
Xbuf14 t13 q14 vddd 0 sg13g2_buf_1
Xbuf15 t14 q15 vddd 0 sg13g2_buf_1
Xbuf16 t15 q16 vddd 0 sg13g2_buf_1
Xbuf17 t16 q17 vddd 0 sg13g2_buf_1
Xbuf18 t17 q18 vddd 0 sg13g2_buf_1
Xbuf19 t18 q19 vddd 0 sg13g2_buf_1
Xbuf20 t19 q20 vddd 0 sg13g2_buf_1
Xbuf21 t20 q21 vddd 0 sg13g2_buf_1
Xbuf22 t21 q22 vddd 0 sg13g2_buf_1
Xbuf23 t22 q23 vddd 0 sg13g2_buf_1
Xbuf24 t23 q24 vddd 0 sg13g2_buf_1
Xbuf25 t24 q25 vddd 0 sg13g2_buf_1
Xbuf26 t25 q26 vddd 0 sg13g2_buf_1
Xbuf27 t26 q27 vddd 0 sg13g2_buf_1
Xbuf28 t27 q28 vddd 0 sg13g2_buf_1
Xbuf29 t28 q29 vddd 0 sg13g2_buf_1
Xbuf30 t29 q30 vddd 0 sg13g2_buf_1
Xbuf31 t30 q31 vddd 0 sg13g2_buf_1
Xbuf32 t31 q32 vddd 0 sg13g2_buf_1
Xbuf33 t32 q33 vddd 0 sg13g2_buf_1
Xbuf34 t33 q34 vddd 0 sg13g2_buf_1
Xbuf35 t34 q35 vddd 0 sg13g2_buf_1
Xbuf36 t35 q36 vddd 0 sg13g2_buf_1
Xbuf37 t36 q37 vddd 0 sg13g2_buf_1
Xbuf38 t37 q38 vddd 0 sg13g2_buf_1
Xbuf39 t38 q39 vddd 0 sg13g2_buf_1
Xbuf40 t39 q40 vddd 0 sg13g2_buf_1
Xbuf41 t40 q41 vddd 0 sg13g2_buf_1
Xbuf42 t41 q42 vddd 0 sg13g2_buf_1
Xbuf43 t42 q43 vddd 0 sg13g2_buf_1
Xbuf44 t43 q44 vddd 0 sg13g2_buf_1
Xbuf45 t44 q45 vddd 0 sg13g2_buf_1
Xbuf46 t45 q46 vddd 0 sg13g2_buf_1
Xbuf47 t46 q47 vddd 0 sg13g2_buf_1
Xbuf48 t47 q48 vddd 0 sg13g2_buf_1
Xbuf49 t48 q49 vddd 0 sg13g2_buf_1
Xbuf50 t49 q50 vddd 0 sg13g2_buf_1
Xbuf51 t50 q51 vddd 0 sg13g2_buf_1
Xbuf52 t51 q52 vddd 0 sg13g2_buf_1
Xbuf53 t52 q53 vddd 0 sg13g2_buf_1
Xbuf54 t53 q54 vddd 0 sg13g2_buf_1
Xbuf55 t54 q55 vddd 0 sg13g2_buf_1
Xbuf56 t55 q56 vddd 0 sg13g2_buf_1
Xbuf57 t56 q57 vddd 0 sg13g2_buf_1
Xbuf58 t57 q58 vddd 0 sg13g2_buf_1
Xbuf59 t58 q59 vddd 0 sg13g2_buf_1
Xbuf60 t59 q60 vddd 0 sg13g2_buf_1
Xbuf61 t60 q61 vddd 0 sg13g2_buf_1
Xbuf62 t61 q62 vddd 0 sg13g2_buf_1
Xbuf63 t62 q63 vddd 0 sg13g2_buf_1
.param segw=20u segl=0.5u segb=0
xseg64 vrefp tap63 0 rppd w={segw} l={segl} m=1 b={segb}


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

* OPERATING POINT
* Each SR latch holds with both inputs low, so the operating point has a metastable solution.
* These hints put every latch and the clock generator in its autozero state.
.nodeset v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd} v(q4)=0 v(qb4)={vdd} v(q5)=0 v(qb5)={vdd} v(q6)=0 v(qb6)={vdd} v(q7)=0 v(qb7)={vdd} v(q8)=0 v(qb8)={vdd}
.nodeset v(q9)=0 v(qb9)={vdd} v(q10)=0 v(qb10)={vdd} v(q11)=0 v(qb11)={vdd} v(q12)=0 v(qb12)={vdd} v(q13)=0 v(qb13)={vdd} v(q14)=0 v(qb14)={vdd} v(q15)=0 v(qb15)={vdd} v(q16)=0 v(qb16)={vdd}
.nodeset v(q17)=0 v(qb17)={vdd} v(q18)=0 v(qb18)={vdd} v(q19)=0 v(qb19)={vdd} v(q20)=0 v(qb20)={vdd} v(q21)=0 v(qb21)={vdd} v(q22)=0 v(qb22)={vdd} v(q23)=0 v(qb23)={vdd} v(q24)=0 v(qb24)={vdd}
.nodeset v(q25)=0 v(qb25)={vdd} v(q26)=0 v(qb26)={vdd} v(q27)=0 v(qb27)={vdd} v(q28)=0 v(qb28)={vdd} v(q29)=0 v(qb29)={vdd} v(q30)=0 v(qb30)={vdd} v(q31)=0 v(qb31)={vdd} v(q32)=0 v(qb32)={vdd}
.nodeset v(q33)=0 v(qb33)={vdd} v(q34)=0 v(qb34)={vdd} v(q35)=0 v(qb35)={vdd} v(q36)=0 v(qb36)={vdd} v(q37)=0 v(qb37)={vdd} v(q38)=0 v(qb38)={vdd} v(q39)=0 v(qb39)={vdd} v(q40)=0 v(qb40)={vdd}
.nodeset v(q41)=0 v(qb41)={vdd} v(q42)=0 v(qb42)={vdd} v(q43)=0 v(qb43)={vdd} v(q44)=0 v(qb44)={vdd} v(q45)=0 v(qb45)={vdd} v(q46)=0 v(qb46)={vdd} v(q47)=0 v(qb47)={vdd} v(q48)=0 v(qb48)={vdd}
.nodeset v(q49)=0 v(qb49)={vdd} v(q50)=0 v(qb50)={vdd} v(q51)=0 v(qb51)={vdd} v(q52)=0 v(qb52)={vdd} v(q53)=0 v(qb53)={vdd} v(q54)=0 v(qb54)={vdd} v(q55)=0 v(qb55)={vdd} v(q56)=0 v(qb56)={vdd}
.nodeset v(q57)=0 v(qb57)={vdd} v(q58)=0 v(qb58)={vdd} v(q59)=0 v(qb59)={vdd} v(q60)=0 v(qb60)={vdd} v(q61)=0 v(qb61)={vdd} v(q62)=0 v(qb62)={vdd} v(q63)=0 v(qb63)={vdd}
.nodeset v(xclock.ckb)={vdd} v(xclock.a1)={vdd} v(xclock.a1_s)={vdd} v(xclock.s1)={vdd} v(xclock.n2)={vdd} v(xclock.c1)={vdd} v(xclock.e1)={vdd} v(xclock.b2)={vdd} v(xclock.f1)={vdd}
.nodeset v(xclock.h1)={vdd} v(xclock.h1_s)={vdd} v(xclock.k1)={vdd} v(xclock.t1)={vdd} v(xclock.w1)={vdd} v(xclock.kg)={vdd} v(xclock.h2p)={vdd} v(xclock.t2p)={vdd} v(xclock.w2p)={vdd}
.nodeset v(xclock.h2n)={vdd} v(xclock.t2n)={vdd} v(xclock.w2n)={vdd} v(xclock.r8)={vdd} v(xclock.f8)={vdd} v(xclock.f7)={vdd} v(xclock.r7)={vdd} v(xclock.x8)={vdd} v(xclock.x8_s)={vdd} v(xclock.y7)={vdd}
.nodeset v(xclock.s2)=0 v(xclock.n1)=0 v(xclock.a2)=0 v(xclock.b1)=0 v(xclock.d1)=0 v(xclock.c2)=0 v(xclock.f2)=0 v(xclock.kb)=0 v(xclock.kb_s)=0
.nodeset v(xclock.k2p)=0 v(xclock.m2p)=0 v(xclock.k2n)=0 v(xclock.m2n)=0 v(xclock.d8)=0 v(xclock.d7)=0 v(xclock.a8)=0 v(xclock.b8)=0 v(xclock.z7)=0

.csparam vdd={vdd} tper={tper} tclk={tclk} tc2={tc2} tc3={tc3}

.control
set noaskquit

* MAIN RUN
save phi7b inps inns xslice1.p xslice1.q xslice1.x xslice1.y xslice63.p xslice63.q xslice63.x xslice63.y
let stop = tclk + 2*tper + 1.6n
tran 20p $&stop
let start2 = tclk + tper

* EDGE THRESHOLDS
* The search of comparator_timing.sp, with two more halvings for a finer cross-check. Each
* search run repeats cycles 1 to 3 with the input of cycle 2 shifted by the guess for
* slice 63 and that of cycle 3 by the guess for slice 1. The P-Q error e of a slice when
* PHI7B falls in its cycle of the main run sets its window, from e/2 - 24 mV to 2e + 24 mV.
* The main run is the first probe, at no shift, and seven halvings follow. A result within
* one step of an end of its window is not a threshold, so edge_threshold_found is then 0
* and no threshold is printed. The decision is read from Y against X.
let width = tper - 60p
let read63 = tclk + tper + 1.55n
let read1 = tclk + 2*tper + 1.55n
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
repeat 7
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
