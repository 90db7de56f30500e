* adc_model_noise: input-referred noise of one comparison of adc_slice 16, an estimate from .noise

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Xbias vbn vrefp 0 bias_gen

* PHASES
* The phase lines are held at the levels of one state at a time by these sources, which the
* control block sets. PHI1X takes the boosted level of comparator_reset and PHI2XP and PHI2XN
* the bootstrapped level of the input plus 0.8 VDDA.
.param boost={1.45*vdd}
Vphi1x phi1x 0 {boost}
Vphi1b phi1b 0 0
Vphi2xp phi2xp 0 0
Vphi2xn phi2xn 0 0
Vphi2b phi2b 0 {vdd}
Vphi7b phi7b 0 {vdd}
Vphi8b phi8b 0 0

* INPUT
* Slice 16 takes taps 16 and 48, where the string's differential noise is largest. The input
* sits at its threshold, so the plates do not move between autozero and comparison.
Vsig sig 0 DC 0 AC 1
Vinp inpc 0 {vrefn+16*(vrefp-vrefn)/64}
Vinn innc 0 {vrefn+48*(vrefp-vrefn)/64}
Einp inps inpc sig 0 0.5
Einn inns innc sig 0 -0.5
Rinp inps vinp 25
Rinn inns vinn 25
Xwire8 vinp 0 cparasitic C=300f
Xwire9 vinn 0 cparasitic C=300f

* SLICE
Xslice vinp vinn tap16 tap48 tap15 tap16 phi1x phi1b phi2xp phi2xn phi2b phi7b phi8b vbn outp outn vdda 0 adc_slice

* STRING
* Segment 16 is inside the slice. The others copy RSEG of adc_slice.
.param segw=20u segl=0.5u segb=0
xseg1 tap1 vrefn 0 rppd w={segw} l={segl} m=1 b={segb}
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
xseg63 tap63 tap62 0 rppd w={segw} l={segl} m=1 b={segb}
xseg64 vrefp tap63 0 rppd w={segw} l={segl} m=1 b={segb}

* FLOATING GATES
* With S5 and S6 open, G1 and G2 have no DC path. Noiseless 1 Gohm resistors hold them at
* their autozero levels, which the control block copies into these sources. Their corner lies
* near 2 kHz, far below the noise band.
Vholdg1 holdg1 0 0
Vholdg2 holdg2 0 0
Rholdg1 holdg1 xslice.g1 1g noisy=0
Rholdg2 holdg2 xslice.g2 1g noisy=0

* STORED DIFFERENCE
* What autozero leaves on C1 and C2, seen from the input, is (G1 - G2) / alpha - (P - Q). The
* control block sets the gain of Estored to -alpha.
Egates gates 0 xslice.g1 xslice.g2 1
Estored stored gates xslice.p xslice.q -0.5

* ANALYSES
* Three states, each with its own operating point. In autozero the noise of the string, S3 to S6,
* S7 and the pair is stored on C1 and C2 when S3 to S6 open. While tracking, with S8 closed,
* the noise of S1, S2 and the input line is stored on P and Q when S1 and S2 open. Comparing,
* with S8 open and S7 closed, gives the noise at Y - X, referred to the input by the gain of
* that state, as the part that the pair adds before regeneration. It counts the line's noise
* a second time, through the pair's bandwidth. The band starts at 10 MHz, because autozero
* cancels slower noise. alpha is taken while tracking, where S8 keeps X and Y together.
.csparam vdd={vdd} boost={boost}

.control
set noaskquit
op
let tapp = v(tap16)
let tapq = v(tap48)
let g1 = v(xslice.g1)
let g2 = v(xslice.g2)
let level = 0.8 * vdd
let gatep = tapp + level
let gaten = tapq + level
alter vholdg1 dc = $&g1
alter vholdg2 dc = $&g2
alter vinp dc = $&tapp
alter vinn dc = $&tapq

* TRACKING
alter vphi1x dc = 0
alter vphi1b dc = $&vdd
alter vphi2xp dc = $&gatep
alter vphi2xn dc = $&gaten
alter vphi2b dc = 0
alter vphi8b dc = $&vdd
ac lin 1 1meg 1meg
let alpha = real((v(xslice.g1) - v(xslice.g2)) / (v(xslice.p) - v(xslice.q)))
print alpha
set alpha = "$&alpha"
noise v(xslice.p, xslice.q) vsig dec 10 10meg 100g 1
setplot noise2
echo state tracking
print all

* COMPARING
alter vphi8b dc = 0
ac lin 1 1meg 1meg
let gain = real((v(xslice.y) - v(xslice.x)) / v(sig))
print gain
noise v(xslice.y, xslice.x) vsig dec 10 10meg 100g 1
setplot noise4
echo state comparing
print all

* AUTOZERO
let minus = -$alpha
alter estored gain = $&minus
alter vphi1x dc = $&boost
alter vphi1b dc = 0
alter vphi2xp dc = 0
alter vphi2xn dc = 0
alter vphi2b dc = $&vdd
noise v(stored) vsig dec 10 10meg 100g 1
setplot noise6
echo state autozero
print all
.endc
.end
