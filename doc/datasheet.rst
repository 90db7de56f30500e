smidge-flash datasheet
======================

smidge-flash is a 6-bit, 300 MS/s flash ADC hard macro for the read channel of a
hard-disk drive, built in IHP SG13G2 with the 1.2 V sg13_lv devices. It converts a
0.8 V differential full scale with one clock of latency. Its 63 comparators are
fully differential autozero regenerative comparators ("Design of a 6-bit 800
Msample/s DSDA A/D converter for HDD read channel", Section 3), which store their
own offset on their sampling capacitors in every cycle. A static latch holds each
decision, and a synthesized encoder suppresses single bubbles and forms the code
with the direct thermometer-to-binary equations of Section 4, with the B3 equation
corrected.

Block diagram
-------------

::

   VINP, VINN --------+-------------------------------------------------------+
                      |                                                       |
   VREFP -[64 x rppd, folded at tap 32]- VREFN                                |
              tap k, tap 64-k --> 63 x adc_slice --OUTP/OUTN--> 63 x sr_latch --T0..T62--> encoder --> D[5:0]
                                  S1..S9, C1, C2, M1..M5,                     (buffer load)    majority,
   VREFP --> bias_gen --VBN-----> N1..N4, rppd segment                                         equations,
   CLK, VINP, VINN --> clock_gen --> PHI1X (boosted), PHI2XP, PHI2XN (bootstrapped),            register
                                     PHI1B, PHI2B, PHI7B, PHI8B
                                            +--PHI7B--> kit inverter --ECLK-----------------> clk

Comparator k compares the input with taps k and 64 - k, so its threshold is
(k - 32) x 12.5 mV. During autozero (CLK low) S3 and S4 put the taps on the plates
P and Q, and S5 and S6 close each input gate onto its drain, so that C1 and C2
store the pair offset. When CLK rises, S1 and S2 connect the plates to the input
lines through switches bootstrapped from the lines. S8 opens 0.09 to 0.22 ns
before S1 and S2 open, and S7 opens 21 to 44 ps after them (comparator_timing,
extracted slice). The encoder registers the code on ECLK, PHI7B inverted, which
rises when S7 opens in the next period.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VINP, VINN
     - analog in
     - 0.6 V common mode, ±0.2 V each
     - differential input, 0.8 V full scale, driven through 25 Ω a side
   * - VREFP, VREFN
     - analog in
     - 0.8 V, 0.4 V
     - ends of the reference string; VREFP also feeds about 54 µA to the bias cell
   * - CLK
     - in
     - VDDA swing, 50 % duty
     - sample clock, 300 MHz
   * - RST_N
     - in
     - VDDD swing
     - asynchronous reset of the output register, active low
   * - D5 to D0
     - out
     - VDDD swing
     - offset-binary code, 0 below -387.5 mV
   * - VDDA, VSSA
     - supply
     - 1.08 to 1.32 V
     - string, comparators, latches, clock generator
   * - VDDD, VSSD
     - supply
     - 1.08 to 1.32 V
     - encoder and its input buffers

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supplies VDDA and VDDD
     - 1.08 to 1.32 V
   * - Temperature
     - 0 to 85 C
   * - Clock
     - 300 MHz (400 MHz is a stretch goal)
   * - Full scale
     - 0.8 V differential, LSB 12.5 mV
   * - Corners of the sign-off
     - tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, wcs passives), slow_hot
       (ss, 1.08 V, 85 C, wcs passives), fast_cold (ff, 1.32 V, 0 C, bcs passives)

Results
-------

Every row of the specification at every corner where it runs, from the whole sign-off run on commit f3a6e5c.
Each cell gives the figure and, in brackets, its margin to the limit (negative
where the row is missed). The transistor rows simulate the extracted slice
(capacitance only) with the other cells from their schematics. The rows that
are not met stand in signoff/pending with their reasons.

.. include:: results.rst

Power
-----

Power at tt and 300 MS/s from the ramp of adc_ramp (the whole sign-off run on commit f3a6e5c). The encoder's part
comes from OpenSTA on its netlist synthesized at the corner, with the activity of the
same run's thermometer code.

.. list-table::
   :header-rows: 1

   * - Part
     - Power (mW)
   * - VDDA (string, comparators, latches, clock generator)
     - 18.9951
   * - References VREFP and VREFN
     - 0.2900
   * - VDDD input buffers and clock inverter of the encoder
     - 0.0083
   * - Encoder (OpenSTA)
     - 0.1148
   * - Total (row at 20 mW)
     - 19.4082

Timing
------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Latency
     - one clock: the sample taken after the CLK rise of period n is on D5 to D0
       from the rise of ECLK in period n + 1 to its rise in period n + 2
   * - Encoder clock
     - ECLK rises when S7 opens, 0.90 ns after the CLK rise at tt, 1.38 ns at
       slow_cold, 1.36 ns at slow_hot and 0.64 ns at fast_cold (adc_ramp, whole
       sign-off run on commit f3a6e5c, extracted slice)
   * - Sampling instant
     - taken 50 ps before PHI8B ends its window, 0.64 ns after the CLK rise at
       tt, 0.98 ns at slow_cold, 0.97 ns at slow_hot and 0.45 ns at fast_cold
       (block runs of adc_model, whole sign-off run on commit f3a6e5c, extracted
       slice); S1 and S2 open later
   * - Comparison window
     - a decision counts if it reaches the latch 1.82 ns (tt) to 1.96 ns
       (slow_cold) after PHI2XP rises (the same runs); the 3 mV decision takes
       1.82 ns at slow_cold (comparator_timing, the same run,
       extracted slice)
   * - Encoder inputs
     - over the ramp the thermometer settles at most 1.26 ns after ECLK at tt,
       1.29 ns at slow_cold, 1.26 ns at slow_hot and 0.92 ns at fast_cold, and its
       earliest change comes 0.46 ns after ECLK (fast_cold) (adc_ramp, the same
       run); the encoder flow takes it at 0.1 to 1.5 ns after ECLK
   * - Encoder slack
     - setup 0.364 ns, hold 0.174 ns, worst of the slow and fast Liberty corners
       with a 5 % derate, with D5 to D0 due a fifth of a period before the next
       CLK rise and ECLK up to 1.5 ns after CLK, routed with no violation
       (encoder_flow, the same run, routed netlist)

Real-number model
-----------------

The model (model/flash_adc_model.sv) is the string with its taps, 63
comparators and the encoder RTL itself. Each comparator adds its own residual
offset, drawn from the sigma of 40 slices in one seeded run, and input-referred
noise to the sampled input, and decides only if its overdrive resolves within
the comparison window (otherwise its latch keeps the previous decision). Each
plate lags its line by a level-dependent track delay, the previous sample leaves
its memory share on the plates, and the kick on the loaded input line moves the
thresholds as a gain loss through the two edge errors. adc_model runs the block
benches at its own corner and sample (benches/adc_model_blocks.tcl), then 200
mismatch draws of the model, each with a slow ramp for DNL and INL and a coherent
140.3 MHz tone at 300 MS/s for ENOB (sine fit). The noise is an estimate from
.noise, because ngspice has no periodic noise analysis and its devices are
silent in transient. The rppd string makes noise in .noise, about 0.4 % of the
total.

The track delay of the model is the dynamic part only. On a ramp the plate lags
its source by a level-dependent amount that the comparator_timing row
(track_spread) reads as a delay, but most of it is the static error that the
bootstraps leave on the line at that level. The block run takes the same
reading on a still input at the same level off, and what is left scales with
the slope (64, 76 and 41 ps at 0.4, 0.6 and 0.8 V at tt, in a block run
without mismatch on commit aac4c0b's decks, extracted slice). The static part is the
gain loss, which the model takes from the edge errors.

The block runs give these parameters (sample 1 of each corner, extracted
slice, whole sign-off run on commit f3a6e5c):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - Residual offset, mean and sigma of 40 slices (mV)
     - -1.40, 1.08
     - -1.39, 1.28
     - -1.44, 0.93
     - -2.03, 1.31
   * - Input-referred noise, estimate from .noise (mV rms)
     - 0.90
     - 0.83
     - 0.93
     - 0.95
   * - Decision time at 1 mV and its time constant (ns)
     - 1.45, 0.16
     - 2.28, 0.23
     - 2.11, 0.20
     - 1.05, 0.12
   * - Comparison window (ns)
     - 1.82
     - 1.96
     - 1.94
     - 1.76
   * - Dynamic track delay at 0.4, 0.6, 0.8 V (ps)
     - 65, 77, 20
     - 100, 141, -13
     - 93, 139, 9
     - 17, 25, -18
   * - Memory of a 0.37 to 0.42 V step (mV)
     - 0.50
     - 2.49
     - 1.58
     - 0.17
   * - Threshold error of slices 1 and 63 (mV)
     - -46.5, +42.6
     - -37.7, +33.7
     - -37.5, +27.1
     - -59.9, +55.4
   * - DNL and INL held by 95 % of 200 draws (LSB)
     - 0.41, 0.40
     - 0.50, 0.44
     - 0.42, 0.37
     - 0.46, 0.42
   * - ENOB held by 95 % of 200 draws (bits)
     - 5.56
     - 4.91
     - 5.04
     - 5.57

The edge errors come from the edge slices' own decisions: cycles 1 to 3 of the
block deck run three more times with the inputs moved off the thresholds, and
the edge is the input at which Y - X, 150 ps after PHI7B falls, crosses zero.
Without mismatch at tt (the block runs of model_agreement in the same run) this
reads +42.6 and -43.8 mV, against +41.0 and -44.8 mV from the bisection of
comparator_timing.
At the slow corners the 1 mV decision takes longer than the comparison window,
so the smallest overdrives keep the previous decision.
With the model's noise off, ENOB at slow_hot rises by only 0.02 bit, and with
its track delay off by 0.55 bit, so the level-dependent track delay is what
keeps ENOB under 5.2 bits at the slow corners.

Layout
------

One adc_slice with its string segment is drawn by layout/adc_slice.tcl
(27.0 x 49.2 µm, 1328 µm²). It is clean in the kit's DRC, matches its schematic
in LVS, and every converter bench simulates its extraction (capacitance only).
The array and the clock generator are not drawn.

.. image:: adc_slice_layout.png

Plots
-----

The plots are made by ``make plots`` (scripts/plots.tcl with gnuplot). Each
names the run that made it in its title.

.. image:: plots/ramp_codes.png

.. image:: plots/decision_time.png

.. image:: plots/model_linearity.png

.. image:: plots/model_spectrum.png
