* comparator_offset: residual offset of adc_slice 32 after autozero, by bisection

* SUPPLIES AND TAPS
* Slice 32 takes tap 32 on both sides, so its threshold is zero.
Vdda vdda 0 {vdd}
Vssa vssa 0 0
Vtap tapsrc 0 {vcm}
Vrefp vrefp 0 {vrefp}
Rrefp tapsrc refp 160
Rrefn tapsrc refn 160
Rrlo tapsrc rlo 160
Rrhi tapsrc rhi 160

* INPUT
* The first comparison always sees -20 mV, so that the decision that the second autozero
* has to clear is the same in every run. The input then moves to vdiff during that autozero.
.param vdiff=0 previous=-0.02
Vinp inps 0 PWL(0 {vcm+previous/2} 2.5n {vcm+previous/2} 2.55n {vcm+vdiff/2})
Vinn inns 0 PWL(0 {vcm-previous/2} 2.5n {vcm-previous/2} 2.55n {vcm-vdiff/2})
Rinp inps vinp 25
Rinn inns vinn 25

* CLOCK
* CLK is low at the operating point, so the slice starts from a settled autozero, and
* rises at 0.5 ns and 3.833 ns.
.param tper=3.333n tr=50p
Vclk clks 0 PULSE(0 {vdd} 0.5n {tr} {tr} {tper/2-tr} {tper})
Rclk clks clk 50
Xclock clk vinp vinn phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vdda vssa clock_gen
Xbias vbn vrefp vssa bias_gen

* SLICE AND LATCH
Xslice vinp vinn refp refn rlo rhi phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp outn vdda vssa adc_slice
Xlatch outp outn q qb vdda vssa sr_latch

* ARRAY LOAD
* The other 62 slices load the clock lines, the bias line and the input lines. They share one
* mismatch draw, which does not matter for a load.
Rtapl tapsrc tapl 2.6
Xload vinp vinn tapl tapl tapl tapl phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outpl outnl vdda vssa adc_slice m=62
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
* The latch, the phase lines and the clock generator get hints of their autozero state, without
* which the operating point of 4 of 40 mismatch samples failed at slow_cold. Some samples
* still failed with them, and a 1 Tohm shunt on every node lets gmin stepping finish there.
.option rshunt=1e12
.nodeset v(q)=0 v(qb)={vdd} v(phi1b)=0 v(phi2b)={vdd} v(phi2xp)=0 v(phi2xn)=0 v(phi7b)={vdd} v(phi8b)=0
+ v(xclock.a1)={vdd} v(xclock.a1_s)={vdd} v(xclock.a2b)={vdd} v(xclock.a2bs)={vdd} v(xclock.a8_s)={vdd} v(xclock.b2)={vdd}
+ v(xclock.c1)={vdd} v(xclock.e1)={vdd} v(xclock.e2)=0 v(xclock.e3)={vdd} v(xclock.f1)={vdd}

* SEARCH
* The decision is the sign of Y-X at the end of the second comparison, so that an input
* too close to resolve in time still counts on its own side rather than leaving the latch
* on the first decision. The search halves a +/-10 mV window 8 times (78 uV), and
* offset_mv is the differential input at which the decision flips. offset_open_mv is the
* gate difference that the second autozero stores (20 ps before PHI1X falls, the mean of the
* +20 and -20 mV runs), referred to the input through alpha, so it is the offset that the
* slice would show with its zeroing held off. The first autozero starts from the operating
* point, where the booster has not lifted PHI1X yet. alpha is the change of the gate difference over that of P-Q from just
* before PHI1 falls again to 250 ps after PHI2 rises again, differenced between inputs
* of +20 and -20 mV.
* Each run sets the two input sources by alter, which keeps the netlist and its mismatch
* draw; alterparam would expand the whole netlist again before every run.
.csparam vdd={vdd} vcm={vcm} previous={previous}

* SOLVER
* Trapezoidal integration at reltol 1e-3 with KLU, as in adc_ramp. On seed 21 at slow_cold
* it found the same offset as gear at reltol 1e-4 in 2.3 times fewer CPU seconds.
.option reltol=1e-3 klu method=trap

.control
set noaskquit
let offset_mv = 0
let offset_open_mv = 0
let alpha = 0
let stored = 0
let gate_rise = 0
let plate_rise = 0
let probe = 0
let held = 0
let lo = -0.010
let hi = 0.010
let step = 0
while step < 8
  let mid = (lo + hi) / 2
  let before_p = vcm + previous / 2
  let before_n = vcm - previous / 2
  let after_p = vcm + mid / 2
  let after_n = vcm - mid / 2
  alter vinp pwl = [ 0 $&before_p 2.5n $&before_p 2.55n $&after_p ]
  alter vinn pwl = [ 0 $&before_n 2.5n $&before_n 2.55n $&after_n ]
  tran 20p 5.5n
  let lead = v(xslice.y) - v(xslice.x)
  meas tran decision find lead at=5.45n
  if decision > 0
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let offset_mv = 1000 * (lo + hi) / 2

let after_p = vcm + 0.02 / 2
let after_n = vcm - 0.02 / 2
alter vinp pwl = [ 0 $&before_p 2.5n $&before_p 2.55n $&after_p ]
alter vinn pwl = [ 0 $&before_n 2.5n $&before_n 2.55n $&after_n ]
tran 20p 4.7n
let gate = v(xslice.g1) - v(xslice.g2)
let plate = v(xslice.p) - v(xslice.q)
meas tran phi1_fall when v(phi1x)={vdd/2} fall=1 td=3n
let held = phi1_fall - 20p
meas tran gate_held find gate at=$&held
meas tran phi2_rise when v(phi2xp)={vdd/2} rise=1 td=3n
let probe = phi2_rise + 250p
meas tran gate_up find gate at=$&probe
meas tran plate_held find plate at=$&held
meas tran plate_up find plate at=$&probe
let stored = gate_held
let gate_rise = gate_up - gate_held
let plate_rise = plate_up - plate_held
let after_p = vcm + -0.02 / 2
let after_n = vcm - -0.02 / 2
alter vinp pwl = [ 0 $&before_p 2.5n $&before_p 2.55n $&after_p ]
alter vinn pwl = [ 0 $&before_n 2.5n $&before_n 2.55n $&after_n ]
tran 20p 4.7n
let gate = v(xslice.g1) - v(xslice.g2)
let plate = v(xslice.p) - v(xslice.q)
meas tran phi1_fall when v(phi1x)={vdd/2} fall=1 td=3n
let held = phi1_fall - 20p
meas tran gate_held find gate at=$&held
meas tran phi2_rise when v(phi2xp)={vdd/2} rise=1 td=3n
let probe = phi2_rise + 250p
meas tran gate_down find gate at=$&probe
meas tran plate_held find plate at=$&held
meas tran plate_down find plate at=$&probe
let stored = (stored + gate_held) / 2
let alpha = (gate_rise - gate_down + gate_held) / (plate_rise - plate_down + plate_held)
let offset_open_mv = 1000 * stored / alpha
* A search that ends on the window edge found no flip, so it must not pass.
if (lo > -0.0099) & (hi < 0.0099)
  print offset_mv
else
  echo offset_mv = failed
end
print offset_open_mv
print alpha
.endc
.end
