.subckt flash_adc VINP VINN VREFP VREFN CLK RST_N D5 D4 D3 D2 D1 D0 VDDA VSSA VDDD VSSD

* CLOCK, BIAS AND ARRAY
XCLOCK CLK VINP VINN PHI1X PHI1B PHI2XP PHI2XN PHI2B PHI7B PHI8B VDDA VSSA clock_gen
XBIAS VBN VREFP VSSA bias_gen
XARRAY VINP VINN VREFP VREFN PHI1X PHI1B PHI2XP PHI2XN PHI2B PHI7B PHI8B VBN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11
+ T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35
+ T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59
+ T60 T61 T62 VDDA VSSA VDDD VSSD adc_array

* ENCODER CLOCK
* The register takes each code when S7 opens for the next sample. The thermometer has
* settled by then at every corner, and the next one cannot change before the final
* latches fire, after S7 opens. Drive 2 gives the clock tree's root a sharp edge and
* adds only one small gate to the 63 S7 gates on PHI7B.
XECLK ECLK PHI7B VDDD VSSD sg13g2_inv_2

* ENCODER INPUT LOAD
* Three majority gates and their wire on each comparator line, six flip-flop clocks on ECLK
XCT0 T0 VSSD cparasitic C=10f
XCT1 T1 VSSD cparasitic C=10f
XCT2 T2 VSSD cparasitic C=10f
XCT3 T3 VSSD cparasitic C=10f
XCT4 T4 VSSD cparasitic C=10f
XCT5 T5 VSSD cparasitic C=10f
XCT6 T6 VSSD cparasitic C=10f
XCT7 T7 VSSD cparasitic C=10f
XCT8 T8 VSSD cparasitic C=10f
XCT9 T9 VSSD cparasitic C=10f
XCT10 T10 VSSD cparasitic C=10f
XCT11 T11 VSSD cparasitic C=10f
XCT12 T12 VSSD cparasitic C=10f
XCT13 T13 VSSD cparasitic C=10f
XCT14 T14 VSSD cparasitic C=10f
XCT15 T15 VSSD cparasitic C=10f
XCT16 T16 VSSD cparasitic C=10f
XCT17 T17 VSSD cparasitic C=10f
XCT18 T18 VSSD cparasitic C=10f
XCT19 T19 VSSD cparasitic C=10f
XCT20 T20 VSSD cparasitic C=10f
XCT21 T21 VSSD cparasitic C=10f
XCT22 T22 VSSD cparasitic C=10f
XCT23 T23 VSSD cparasitic C=10f
XCT24 T24 VSSD cparasitic C=10f
XCT25 T25 VSSD cparasitic C=10f
XCT26 T26 VSSD cparasitic C=10f
XCT27 T27 VSSD cparasitic C=10f
XCT28 T28 VSSD cparasitic C=10f
XCT29 T29 VSSD cparasitic C=10f
XCT30 T30 VSSD cparasitic C=10f
XCT31 T31 VSSD cparasitic C=10f
XCT32 T32 VSSD cparasitic C=10f
XCT33 T33 VSSD cparasitic C=10f
XCT34 T34 VSSD cparasitic C=10f
XCT35 T35 VSSD cparasitic C=10f
XCT36 T36 VSSD cparasitic C=10f
XCT37 T37 VSSD cparasitic C=10f
XCT38 T38 VSSD cparasitic C=10f
XCT39 T39 VSSD cparasitic C=10f
XCT40 T40 VSSD cparasitic C=10f
XCT41 T41 VSSD cparasitic C=10f
XCT42 T42 VSSD cparasitic C=10f
XCT43 T43 VSSD cparasitic C=10f
XCT44 T44 VSSD cparasitic C=10f
XCT45 T45 VSSD cparasitic C=10f
XCT46 T46 VSSD cparasitic C=10f
XCT47 T47 VSSD cparasitic C=10f
XCT48 T48 VSSD cparasitic C=10f
XCT49 T49 VSSD cparasitic C=10f
XCT50 T50 VSSD cparasitic C=10f
XCT51 T51 VSSD cparasitic C=10f
XCT52 T52 VSSD cparasitic C=10f
XCT53 T53 VSSD cparasitic C=10f
XCT54 T54 VSSD cparasitic C=10f
XCT55 T55 VSSD cparasitic C=10f
XCT56 T56 VSSD cparasitic C=10f
XCT57 T57 VSSD cparasitic C=10f
XCT58 T58 VSSD cparasitic C=10f
XCT59 T59 VSSD cparasitic C=10f
XCT60 T60 VSSD cparasitic C=10f
XCT61 T61 VSSD cparasitic C=10f
XCT62 T62 VSSD cparasitic C=10f
XCECLK ECLK VSSD cparasitic C=10f

* ENCODER
* The bridges are referred to ground, where VSSD sits in every bench.
AIN [ECLK RST_N T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42
+ T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18
+ T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0]
+ [clk_d rst_n_d t62_d t61_d t60_d t59_d t58_d t57_d t56_d t55_d t54_d t53_d t52_d t51_d t50_d t49_d
+ t48_d t47_d t46_d t45_d t44_d t43_d t42_d t41_d t40_d t39_d t38_d t37_d t36_d t35_d t34_d t33_d
+ t32_d t31_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d
+ t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d t0_d]
+ encoder_in
AENCODER [clk_d rst_n_d t62_d t61_d t60_d t59_d t58_d t57_d t56_d t55_d t54_d t53_d t52_d t51_d
+ t50_d t49_d t48_d t47_d t46_d t45_d t44_d t43_d t42_d t41_d t40_d t39_d t38_d t37_d t36_d t35_d
+ t34_d t33_d t32_d t31_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d
+ t18_d t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d
+ t0_d]
+ [d5_d d4_d d3_d d2_d d1_d d0_d] encoder
AOUT [d5_d d4_d d3_d d2_d d1_d d0_d] [D5 D4 D3 D2 D1 D0] encoder_out

.model encoder_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=2p fall_delay=2p
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/encoder/adc_encoder_cosim.vvp"] delay=5p
.model encoder_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=30p t_fall=30p

.ends flash_adc
