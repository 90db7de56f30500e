Ramp test of the flash converter
.include $ROOT/spice/flash_adc.spice
.include $ROOT/spice/adc_array.spice

.param fclk=300e6
.param period={1/fclk}
.param edge=50p
.param swing=0.208

* STIMULUS
* The ramp starts at the rising edge of the ninth period and lasts 128 periods.
* Rising clock edges are centred on (k + 0.5) periods.
.param ramp_start={8.5*period}
.param ramp_stop={136.5*period}
VCLK clk_source 0 pulse 0 {vdd} {0.5*period-edge/2} {edge} {edge} {0.5*period-edge} {period}
RCLK clk_source CLK 50
VRST rst_source 0 pwl 0 0 {2*period} 0 {2*period+edge} {vddd}
RRST rst_source RST_N 1k
VINP inp_source 0 pwl 0 {vcm-swing} {ramp_start} {vcm-swing} {ramp_stop} {vcm+swing}
VINN inn_source 0 pwl 0 {vcm+swing} {ramp_start} {vcm+swing} {ramp_stop} {vcm-swing}
RINP inp_source VINP 25
RINN inn_source VINN 25

* SOLVER
* reltol is relaxed to 1e-3 and KLU is used for this transient alone, which cuts its run time threefold.
* On the first 11 periods at tt (schematic) it gave the same thermometer and codes as 1e-4, and power within 0.2 %.
* Trapezoidal integration takes a third fewer CPU seconds than gear. On the first 12 periods at tt
* (schematic) every thermometer level stayed within 25 uV of a gear run and every output bit was equal.
.option reltol=1e-3 klu method=trap

* OPERATING POINT
* Hints put the clock generator in its autozero state. Without them gmin and source stepping
* both fail at slow_cold.
.nodeset v(xadc.xclock.a1)={vdd} v(xadc.xclock.a1_s)={vdd} v(xadc.xclock.a2b)={vdd} v(xadc.xclock.a2bs)={vdd} v(xadc.xclock.a8_s)={vdd} v(xadc.xclock.b2)={vdd} v(xadc.xclock.c1)={vdd} v(xadc.xclock.e1)={vdd} v(xadc.xclock.e2)=0 v(xadc.xclock.e3)={vdd} v(xadc.xclock.f1)={vdd}
.nodeset v(xadc.xclock.f7)={vdd} v(xadc.xclock.r7)={vdd} v(xadc.xclock.f8)={vdd} v(xadc.xclock.g8)={vdd} v(xadc.xclock.h1)={vdd} v(xadc.xclock.h1_s)={vdd} v(xadc.xclock.h2n)={vdd} v(xadc.xclock.h2p)={vdd} v(xadc.xclock.k1)={vdd} v(xadc.xclock.kg)={vdd}
.nodeset v(xadc.xclock.n2)={vdd} v(xadc.xclock.r8)={vdd} v(xadc.xclock.t1)={vdd} v(xadc.xclock.t2n)={vdd} v(xadc.xclock.t2p)={vdd} v(xadc.xclock.w1)={vdd} v(xadc.xclock.w2n)={vdd} v(xadc.xclock.w2p)={vdd} v(xadc.xclock.x8)={vdd}
.nodeset v(xadc.xclock.x8_p)={vdd} v(xadc.xclock.y7)={vdd} v(xadc.xclock.cd1)={vdd} v(xadc.xclock.cd2)=0
.nodeset v(xadc.xclock.a2)=0 v(xadc.xclock.a2b_s)=0 v(xadc.xclock.a2bs_s)=0 v(xadc.xclock.a2bs_t)=0 v(xadc.xclock.a2f)=0 v(xadc.xclock.a2s)=0 v(xadc.xclock.a8)=0 v(xadc.xclock.b1)=0 v(xadc.xclock.c2)=0
.nodeset v(xadc.xclock.d1)=0 v(xadc.xclock.d7)=0 v(xadc.xclock.d8)=0 v(xadc.xclock.f2)=0 v(xadc.xclock.k2n)=0 v(xadc.xclock.k2p)=0 v(xadc.xclock.kb)=0 v(xadc.xclock.kb_s)=0 v(xadc.xclock.kg_s)=0
.nodeset v(xadc.xclock.m2b)=0 v(xadc.xclock.m2n)=0 v(xadc.xclock.m2p)=0 v(xadc.xclock.n1)=0 v(xadc.xclock.x8_s)=0 v(xadc.xclock.y7_s)=0 v(xadc.xclock.z7)=0

* SUPPLIES AND REFERENCES
VVDDA VDDA 0 {vdd}
VVDDD VDDD 0 {vddd}
VVREFP VREFP 0 {vrefp}
VVREFN VREFN 0 {vrefn}

XADC VINP VINN VREFP VREFN CLK RST_N D5 D4 D3 D2 D1 D0 VDDA 0 VDDD 0 flash_adc

.csparam clock_period={1/fclk}
.csparam supply_analog={vdd}
.csparam supply_digital={vddd}
.csparam reference_top={vrefp}
.csparam reference_bottom={vrefn}

.save v(clk) v(xadc.eclk) v(vddd) v(xadc.t0) v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6)
+ v(xadc.t7) v(xadc.t8) v(xadc.t9) v(xadc.t10) v(xadc.t11) v(xadc.t12) v(xadc.t13) v(xadc.t14)
+ v(xadc.t15) v(xadc.t16) v(xadc.t17) v(xadc.t18) v(xadc.t19) v(xadc.t20) v(xadc.t21) v(xadc.t22)
+ v(xadc.t23) v(xadc.t24) v(xadc.t25) v(xadc.t26) v(xadc.t27) v(xadc.t28) v(xadc.t29) v(xadc.t30)
+ v(xadc.t31) v(xadc.t32) v(xadc.t33) v(xadc.t34) v(xadc.t35) v(xadc.t36) v(xadc.t37) v(xadc.t38)
+ v(xadc.t39) v(xadc.t40) v(xadc.t41) v(xadc.t42) v(xadc.t43) v(xadc.t44) v(xadc.t45) v(xadc.t46)
+ v(xadc.t47) v(xadc.t48) v(xadc.t49) v(xadc.t50) v(xadc.t51) v(xadc.t52) v(xadc.t53) v(xadc.t54)
+ v(xadc.t55) v(xadc.t56) v(xadc.t57) v(xadc.t58) v(xadc.t59) v(xadc.t60) v(xadc.t61) v(xadc.t62)
+ v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(vvdda) i(vvddd) i(vvrefp) i(vvrefn)

.control
* The bridges would lower trtol to 1 for the whole circuit. xtrtol sets it to 14, twice the
* default of the block benches, which took a quarter of the Newton iterations off over the
* first 16 periods at tt. On the whole ramp at tt (extracted slice) every code matched a run
* at 7 but one sample at the threshold of slice 58 (58 against 57), with the same missing
* codes, steps and bubbles, and the supply power rose by 0.7 % (19.31 against 19.17 mW).
* trtol at 28, or 14 with reltol at 2e-3, changed thermometer bits and the power by 3 %
* within the first 16 periods.
set xtrtol=14

* One output row just before each rising clock edge, 1/8 period ahead of it.
let first_row = 1.375*clock_period
let stop = 137.5*clock_period
let step_max = clock_period/10
tran $&clock_period $&stop $&first_row $&step_max

* POWER OVER THE COUNTED PERIODS
let count_start = 8.5*clock_period
let count_stop = 136.5*clock_period
meas tran current_analog avg i(vvdda) from=$&count_start to=$&count_stop
meas tran current_digital avg i(vvddd) from=$&count_start to=$&count_stop
meas tran current_top avg i(vvrefp) from=$&count_start to=$&count_stop
meas tran current_bottom avg i(vvrefn) from=$&count_start to=$&count_stop
let power_analog_mw = -1e3*supply_analog*current_analog
let power_ref_mw = -1e3*(reference_top*current_top + reference_bottom*current_bottom)
let power_vddd_mw = -1e3*supply_digital*current_digital
let power_supplies_mw = power_analog_mw + power_ref_mw + power_vddd_mw
let clock_period_ns = 1e9*clock_period
print power_supplies_mw power_analog_mw power_ref_mw power_vddd_mw clock_period_ns

set wr_singlescale
set wr_vecnames

* THERMOMETER TIMING FOR THE POST
* Every time point of the run, so that each crossing lies between two written points
let encoder_clock = v(xadc.eclk)
wrdata thermometer_edges.txt v(vddd) v(clk) encoder_clock v(xadc.t0) v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7) v(xadc.t8) v(xadc.t9) v(xadc.t10) v(xadc.t11) v(xadc.t12) v(xadc.t13) v(xadc.t14) v(xadc.t15) v(xadc.t16) v(xadc.t17) v(xadc.t18) v(xadc.t19) v(xadc.t20) v(xadc.t21) v(xadc.t22) v(xadc.t23) v(xadc.t24) v(xadc.t25) v(xadc.t26) v(xadc.t27) v(xadc.t28) v(xadc.t29) v(xadc.t30) v(xadc.t31) v(xadc.t32) v(xadc.t33) v(xadc.t34) v(xadc.t35) v(xadc.t36) v(xadc.t37) v(xadc.t38) v(xadc.t39) v(xadc.t40) v(xadc.t41) v(xadc.t42) v(xadc.t43) v(xadc.t44) v(xadc.t45) v(xadc.t46) v(xadc.t47) v(xadc.t48) v(xadc.t49) v(xadc.t50) v(xadc.t51) v(xadc.t52) v(xadc.t53) v(xadc.t54) v(xadc.t55) v(xadc.t56) v(xadc.t57) v(xadc.t58) v(xadc.t59) v(xadc.t60) v(xadc.t61) v(xadc.t62)

* SAMPLED LEVELS FOR THE POST
linearize v(vddd) v(xadc.t0) v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7) v(xadc.t8) v(xadc.t9) v(xadc.t10) v(xadc.t11) v(xadc.t12) v(xadc.t13) v(xadc.t14) v(xadc.t15) v(xadc.t16) v(xadc.t17) v(xadc.t18) v(xadc.t19) v(xadc.t20) v(xadc.t21) v(xadc.t22) v(xadc.t23) v(xadc.t24) v(xadc.t25) v(xadc.t26) v(xadc.t27) v(xadc.t28) v(xadc.t29) v(xadc.t30) v(xadc.t31) v(xadc.t32) v(xadc.t33) v(xadc.t34) v(xadc.t35) v(xadc.t36) v(xadc.t37) v(xadc.t38) v(xadc.t39) v(xadc.t40) v(xadc.t41) v(xadc.t42) v(xadc.t43) v(xadc.t44) v(xadc.t45) v(xadc.t46) v(xadc.t47) v(xadc.t48) v(xadc.t49) v(xadc.t50) v(xadc.t51) v(xadc.t52) v(xadc.t53) v(xadc.t54) v(xadc.t55) v(xadc.t56) v(xadc.t57) v(xadc.t58) v(xadc.t59) v(xadc.t60) v(xadc.t61) v(xadc.t62) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata ramp_data.txt v(vddd) v(xadc.t0) v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7) v(xadc.t8) v(xadc.t9) v(xadc.t10) v(xadc.t11) v(xadc.t12) v(xadc.t13) v(xadc.t14) v(xadc.t15) v(xadc.t16) v(xadc.t17) v(xadc.t18) v(xadc.t19) v(xadc.t20) v(xadc.t21) v(xadc.t22) v(xadc.t23) v(xadc.t24) v(xadc.t25) v(xadc.t26) v(xadc.t27) v(xadc.t28) v(xadc.t29) v(xadc.t30) v(xadc.t31) v(xadc.t32) v(xadc.t33) v(xadc.t34) v(xadc.t35) v(xadc.t36) v(xadc.t37) v(xadc.t38) v(xadc.t39) v(xadc.t40) v(xadc.t41) v(xadc.t42) v(xadc.t43) v(xadc.t44) v(xadc.t45) v(xadc.t46) v(xadc.t47) v(xadc.t48) v(xadc.t49) v(xadc.t50) v(xadc.t51) v(xadc.t52) v(xadc.t53) v(xadc.t54) v(xadc.t55) v(xadc.t56) v(xadc.t57) v(xadc.t58) v(xadc.t59) v(xadc.t60) v(xadc.t61) v(xadc.t62) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc

.end
