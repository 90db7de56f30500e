* startup: clock_gen, bias_gen and one adc_slice from a VDDA ramp, with CLK running

* SUPPLY RAMP
* VDDA rises from 0 to vdd in 1 ns. CLK runs from the start, so its first rising edge
* lands in the ramp, and the counted periods begin at the next one.
.param tper=3.3333n tramp=0.1n tclk=0.45n nper=12
.param tfirst={tclk+tper} tstop={tclk+(nper+1)*tper}
Vdda vdda 0 PWL(0 0 {tramp} 0 {tramp+1n} {vdd})

* CLOCK
Vclk clks 0 PULSE(0 {vdd} {tclk-25p} 50p 50p {tper/2-50p} {tper})
Rclk clks clk 50

* INPUT AND TAPS
* +20 mV into slice 32, whose taps both sit at vcm. The tap source has the output
* resistance of the middle of the string.
Vinp inps 0 {vcm+0.01}
Vinn inns 0 {vcm-0.01}
Rinp inps vinp 25
Rinn inns vinn 25
Vtap taps 0 {vcm}
Vrefp vrefp 0 {vrefp}
Rtap taps tap 160

* DEVICES UNDER TEST
Xclock clk vinp vinn phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vdda 0 clock_gen
Xbias vbn vrefp 0 bias_gen
Xslice vinp vinn tap tap tap tap phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp outn vdda 0 adc_slice
Xlatch outp outn q qb vdda 0 sr_latch

* ARRAY LOADS
* The other 62 slices and their latches load the lines as in adc_array, and 32 rows of
* wire hang on every line.
Xothers vinp vinn tap tap tap tap phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outpo outno vdda 0 adc_slice m=62
Xolatch outpo outno qo qbo vdda 0 sr_latch m=62
Xwire1 phi1x 0 cparasitic C=9.38f m=32
Xwire2 phi1b 0 cparasitic C=9.38f m=32
Xwire3 phi2xp 0 cparasitic C=9.38f m=32
Xwire4 phi2xn 0 cparasitic C=9.38f m=32
Xwire5 phi2b 0 cparasitic C=9.38f m=32
Xwire6 phi7b 0 cparasitic C=9.38f m=32
Xwire7 phi8b 0 cparasitic C=9.38f m=32
Xwire8 vinp 0 cparasitic C=9.38f m=32
Xwire9 vinn 0 cparasitic C=9.38f m=32

.save v(clk) v(phi1x) v(phi2xp) v(q) v(qb) v(vdda)
.csparam vdd={vdd} tper={tper} tfirst={tfirst} tstop={tstop} nper={nper}

.control
set noaskquit
set num_threads=1
tran 10p $&tstop

* STARTUP COUNT
* Period k runs from the k-th CLK rise after the ramp. Its PHI2XP high level is in its first
* half and its PHI1X high level in its second, and the latch must hold Q high just before
* the next rise. The last period gives the final levels. Walking back from it, the count is
* the earliest period from which every period holds both levels within 5 % and the right
* decision. A final level that is no boosted level at all gives no count. Comparisons are
* written gt, lt and le, because ngspice reads > and < in a let as redirection.
let last_start = tfirst + (nper - 1) * tper
let last_end = last_start + tper
meas tran phi1x_final max v(phi1x) from=$&last_start to=$&last_end
meas tran phi2xp_final max v(phi2xp) from=$&last_start to=$&last_end
let settled = 0
if (phi1x_final gt 1.2 * vdd) & (phi2xp_final gt vdd)
  let k = nper
  while k gt 0
    let window_start = tfirst + (k - 1) * tper
    let window_end = window_start + tper
    let read = window_end - 50e-12
    meas tran phi1x_high max v(phi1x) from=$&window_start to=$&window_end
    meas tran phi2xp_high max v(phi2xp) from=$&window_start to=$&window_end
    meas tran q_end find v(q) at=$&read
    meas tran qb_end find v(qb) at=$&read
    let level_ok = (abs(phi1x_high - phi1x_final) le 0.05 * phi1x_final) & (abs(phi2xp_high - phi2xp_final) le 0.05 * phi2xp_final)
    let decision_ok = (q_end gt vdd / 2) & (qb_end lt vdd / 2)
    if level_ok & decision_ok
      let settled = k
    else
      break
    end
    let k = k - 1
  end
end
if settled gt 0
  let startup_periods = settled
  print startup_periods
else
  echo startup did not settle within $&nper periods
end
.endc
.end
