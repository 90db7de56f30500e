* comparator_reset: adc_slice small-signal figures at the reset point

* SUPPLIES AND TAPS
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vcm vcmsrc 0 {vcm}
Rinp vcmsrc vinp 25
Rinn vcmsrc vinn 25
Rrefp vcmsrc refp 25
Rrefn vcmsrc refn 25
Rrlo vcmsrc rlo 25
Rrhi vcmsrc rhi 25

* PHASES
* Autozero with S7 closed until 11 ns. PHI1 then falls so that the gates hold their
* autozero level, and S7 opens at 38 ns for the regeneration time constant.
* PHI1X stands at the boosted level of the autozero line.
.param tr=50p boost={1.45*vdd}
Vphi1x phi1xs 0 PWL(0 {boost} 11n {boost} {11n+tr} 0)
Vphi1b phi1bs 0 PWL(0 0 11n 0 {11n+tr} {vdd})
Vphi7b phi7bs 0 PWL(0 {vdd} 38n {vdd} {38n+tr} 0)
Rphi1x phi1xs phi1x 100
Rphi1b phi1bs phi1b 100
Rphi7b phi7bs phi7b 100
Rphi2xp vssa phi2xp 100
Rphi2xn vssa phi2xn 100
Rphi2b vdda phi2b 100
Rphi8b vssa phi8b 100

* BIAS
* The reference and diode of bias_gen, copied device by device so that the slice is the only
* cell of this bench and the drawn slice can be judged alone. tests/comparator_reset.test
* checks the copy against cells/bias_gen.sch.
Vrefp vrefp 0 {vrefp}
XRREF vrefp vbn vssa rppd w=0.5e-6 l=12.5e-6 m=1 b=0
XMB vbn vbn vssa vssa sg13_lv_nmos w=12u l=0.3u ng=2 m=1

* DEVICE UNDER TEST
Xslice vinp vinn refp refn rlo rhi phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp outn vdda vssa adc_slice
* latch inputs
Xloadp outp vssa cparasitic C=2f
Xloadn outn vssa cparasitic C=2f

* TEST CURRENT
* A differential current into X and out of Y. The difference of the two settled X-Y
* values at +i and -i cancels the slice's own offset.
.param ibig=2u ismall=0.05u
Itest xslice.y xslice.x PWL(0 0 3n 0 {3n+tr} {ibig} 6n {ibig} {6n+tr} {-ibig} 9n {-ibig} {9n+tr} 0
+ 14n 0 {14n+tr} {ismall} 26n {ismall} {26n+tr} {-ismall} 38n {-ismall} {38n+tr} 0)

.tran 5p 41n

* MEASUREMENTS
* Each half of the pair sees gmN + 2/R7 - gmP' in autozero (g_closed) and 2/R7 - gmP' with
* the gates held (g_hold). gmP' is gmP less the output conductances and less the share of
* gmN that the floating gate follows through Cgd, so it is the net positive feedback.
* With the gates held, X-Y settles with tau_closed = C/g_hold while S7 is closed and grows
* with tau_open = C/gmP' once S7 opens, so loop_gain = gmP'*R7/2 = tau_closed/(tau_closed
* + tau_open) needs neither C nor device parameters. ad = gmN*R7/(2 - gmP'*R7).
* The current steps take tr, so half of tr comes off the integral estimate of tau_closed.
.meas tran idd avg i(Vdda) from=1n to=3n
.meas tran vd_big_pos find par('v(xslice.x)-v(xslice.y)') at=5.95n
.meas tran vd_big_neg find par('v(xslice.x)-v(xslice.y)') at=8.95n
.meas tran vd_zero find par('v(xslice.x)-v(xslice.y)') at=13.95n
.meas tran vd_small_pos find par('v(xslice.x)-v(xslice.y)') at=25.95n
.meas tran vd_small_neg find par('v(xslice.x)-v(xslice.y)') at=37.95n
.meas tran area integ par('v(xslice.x)-v(xslice.y)') from=14n to=26n
.meas tran t_low when par('v(xslice.x)-v(xslice.y)')=-10m fall=1 from=38n
.meas tran t_high when par('v(xslice.x)-v(xslice.y)')=-30m fall=1 from=38n
.meas tran g_closed param='4*ibig/(vd_big_pos-vd_big_neg)'
.meas tran g_hold param='4*ismall/(vd_small_pos-vd_small_neg)'
.meas tran tau_closed param='(vd_small_pos*12n-area)/(vd_small_pos-vd_zero)-tr/2'
.meas tran tau_open param='(t_high-t_low)/log(3)'
.meas tran loop_gain param='tau_closed/(tau_closed+tau_open)'
.meas tran ad param='(g_closed-g_hold)/g_hold'
.meas tran idd_ua param='-idd*1e6'
.end
