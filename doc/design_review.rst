Design review of the converter plan
===================================

The plan was reviewed before any design work by hand calculation only, then fixed.
This table keeps each finding with the case that fails, how serious it is, what we
did about it and the run that covers it. Results are from the schematic runs named
in the last column; a finding without a run says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - The printed equation for B3 ends in T59, so codes 56 to 59 read 48 to 51.
     - serious
     - B3 = T7·/T15 + T23·/T31 + T39·/T47 + T55, each bit built from its code ranges.
     - Exhaustive Icarus test of the encoder (tests/encoder): 8195 passed, 0 failed. With T59 in place of T55 the same test fails 256 checks.
   * - R2
     - S7 opens while the input line still settles after S1 and S2 close, so the
       outer comparators regenerate with the wrong sign.
     - serious
     - S7 on its own delayed line PHI7B, at least six line time constants after
       S1 and S2 conduct.
     - comparator_timing, first whole sign-off run: S7 opens 707 ps (tt), 1001 ps (slow_cold), 1037 ps (slow_hot) and 520 ps (fast_cold) after S1 and S2 conduct. The line time constant is about 0.2 ns, not 70 ps, so the plan's six time constants do not fit; see the second review below.
   * - R3
     - Two diodes in series across VDDA starve the comparator at slow_cold and
       overdrive it at fast_cold.
     - serious
     - M1 to M4 at a longer channel with its lower threshold, sized at ss, 1.08 V, 0 C.
     - comparator_reset, first whole sign-off run: slice current 141 µA (tt), 53 µA (slow_cold), 75 µA (slow_hot), 266 µA (fast_cold). Over the 200 µA budget at fast_cold; open.
   * - R4
     - The reset loop gain gmP·R7/2 leaves 0.65 to 0.95, latching at slow_cold.
     - serious
     - S5 to S7 at a longer channel, S7 ratioed to M3 so that R7 follows 1/gmP.
     - comparator_reset, first whole sign-off run: loop gain 0.79 (tt), 0.83 (slow_cold), 0.88 (slow_hot), 0.77 (fast_cold), Ad 7.1, 8.1, 11.4 and 6.9. Met.
   * - R5
     - Mid-rail transmission gates nearly off at slow_cold leave memory on P and a
       level-dependent track delay.
     - serious
     - S3, S4 sized at slow_cold for τ ≤ 0.25 ns; S1, S2 for a track-delay spread
       under 50 ps.
     - comparator_timing, first whole sign-off run at slow_cold: memory 7.4 mV (0.1 LSB asked), track-delay spread 208 ps (50 ps asked). Open; the boosted-phase fallback is not built.
   * - R6
     - The offset budget used per-device coefficients and left out α.
     - serious
     - Pair coefficients, C1 about 60 fF, M1 and M2 about 4 µm², α ≥ 0.6.
     - comparator_offset, 40 seeds, first whole sign-off run: α 0.69 (slow_cold) and 0.64 (slow_hot). The residual offset sigma is 8.3 and 6.1 mV, above the 2 mV row, because autozero leaves a memory of the previous decision at the slow corners; open.
   * - R7
     - The kick on the loaded input line is a gain error that the slice benches and
       the model miss.
     - serious
     - The model takes the gain loss from the edge errors of a slice on a line
       loaded as by the other 62 slices, and model_agreement runs it with noise
       and random offsets off.
     - model_agreement at tt (whole run on commit f3a6e5c): 6 of 128 samples
       differ, each by one code (row at 4 samples open, row at one code met).
       The block runs take the edges from the edge slices' decisions: +42.6 and
       -43.8 mV, against +41.0 and -44.8 mV from the bisection of
       comparator_timing (design notes).
   * - R8
     - CI does not fit two cores at the 30-minute aim.
     - serious
     - 10 CPU minutes per full-converter transient, only needed nodes saved,
       adc_ramp at 20 minutes, faults on short benches.
     - First whole sign-off run on 8 cores: adc_ramp 68 to 77 minutes a run on one core each (budget 10), comparator_offset about 1 minute a sample, comparator_timing 2 to 3 minutes a corner, comparator_reset 9 s. The run took 80 minutes on 8 cores and about 7.6 CPU hours, so on 2 cores it would exceed the 120-minute CI limit. Whole run on commit f3a6e5c: 45 minutes on 8 cores and 195 CPU minutes, of which the six full-converter ramps take 134 (21 to 24 each) and the 80 offset samples 25; on 2 cores it would need at least 98 minutes, not well inside the 120-minute CI limit; open.
   * - M1
     - Buffers switching near VDDA/2 assert set and reset together when S7 closes.
     - minor
     - Buffer switching point at least 50 mV above VDDA/2.
     - A DC sweep of the buffers at the four corners, run while sizing and not kept as a bench, gave a smallest margin of 55 mV above VDDA/2 (slow_cold). No committed bench prints it yet.
   * - M2
     - kT/C noise counted one capacitor at 27 C.
     - minor
     - 0.6 mV budget with C1 about 60 fF, carried into ENOB.
     - adc_model noise estimate from .noise (autozero, tracking and comparison
       states, string included): 0.93 mV at slow_hot sample 1, 0.90 mV at tt,
       over the 0.6 mV budget. In the model at slow_hot it costs 0.02 bit of
       ENOB (5.14 against 5.17 bits without noise), so the budget is open but
       does not bind a row.
   * - M3
     - The input-line time constant missed its own limit at cap wcs.
     - minor
     - C1 in series with CG plus P-node parasitics, at cap wcs.
     - comparator_timing track delay at slow_hot 32, 127 and 9 ps at 0.4, 0.6 and 0.8 V; the line time constant is about 0.2 ns at tt. Open.
   * - M4
     - power_mw left out the encoder.
     - minor
     - Add the encoder's power from OpenSTA with the run's activity.
     - adc_ramp at tt: the post synthesizes the encoder at the corner and runs
       OpenSTA with the run's thermometer activity. In the whole run on
       commit f3a6e5c it gives 0.115 mW for the encoder and 19.41 mW in all
       (VDDA 19.00, references 0.29, VDDD buffers and clock inverter 0.008);
       row at 20 mW met.
   * - M5
     - offset_open_mv could not be measured as written because the gates float.
     - minor
     - The stored gate difference at the end of autozero, referred to the input through α, as stated in the bench.
     - comparator_offset, 40 seeds: offset_open_mv sigma 3.4 mV (slow_cold) and 3.2 mV (slow_hot).

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - 1
     - With S7 alone, the 63 precharged branches pull the input lines together
       when S1 and S2 close, and X-Y still carries that error when S7 opens,
       so thresholds 1 and 63 move out by more than 1 LSB.
     - serious
     - S8, a wide X-Y switch on its own line PHI8B, holds X-Y at zero while the
       line settles. Simulation showed that the line itself settles far slower
       than planned (about 0.2 ns), so S8 and S7 now open 0.55 and 0.71 ns after
       S1 and S2 at tt, timed by a poly RC in clock_gen.
     - comparator_timing edge_threshold_63_mv: 61 mV at tt and 100 mV at
       fast_cold before the fix; 8.3 mV (tt), -9.8 mV (slow_cold) and 15.5 mV
       (fast_cold) after it, no threshold found inside the search window at
       slow_hot. Kept as the row edge_threshold (at most 1 LSB), open at
       slow_hot and fast_cold.


Findings of the review of the first whole run and of the revised plan
---------------------------------------------------------------------

Results in the last column are from single-corner runs of `signoff sim` on the
slice's extracted netlist, on the design as committed, unless they name another
run. Ramp figures come from the whole sign-off run named in README.md.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R9
     - S8 held X and Y together through all of autozero, so C1 and C2 stored
       only part of the pair offset (a 5 mV gate offset left 4.0 mV at the input).
     - serious
     - S8 conducts in two windows only. The first clears the decision at the
       start of autozero, together with S9A and S9B, which pull X and Y to
       VSSA. The second holds X-Y while the line settles. S8 is open for the
       rest of autozero.
     - comparator_zeroing, a 5 mV shift on M1: reduction 12.1 (tt), 8.0
       (slow_cold), 14.0 (slow_hot), 13.5 (fast_cold); row at 5 met. The
       planted fault s8_on_phi1x gave 0.97 at tt on the schematic.
   * - R10
     - Mid-rail transmission gates at slow_cold left 7.4 mV of memory, a 208 ps
       track-delay spread and a 1.63 ns decision.
     - serious
     - S1 to S6 are NMOS. S3 to S6 are on PHI1X, boosted to about 1.45 VDDA, and
       S1, S2 on lines bootstrapped from VINP and VINN.
     - comparator_timing: memory 0.44 mV (tt), 2.29 mV (slow_cold), 1.39 mV
       (slow_hot), 0.12 mV (fast_cold), row at 1.25 mV open at the slow
       corners; decision 1.14 ns (tt), 1.70 ns (slow_cold), 1.60 ns
       (slow_hot), 0.80 ns (fast_cold), open at the slow corners; track spread
       open, see R17. comparator_offset: residual offset sigma 1.50 mV
       (slow_cold) and 1.16 mV (slow_hot) over 40 seeds, row at 2 mV met.
   * - R11
     - The full-converter ramp cost 68 to 77 CPU minutes.
     - serious
     - Trapezoidal integration for the ramp, checked against gear on the first
       12 periods at tt (every thermometer level within 25 µV, every output bit
       equal), NMOS-only switches.
     - adc_ramp took about 57 CPU minutes a run on the extracted slice in the
       whole run on commit 598f19a, and 21 to 24 minutes at xtrtol 14 in the
       whole run on commit f3a6e5c, against the 20-minute budget; open. The
       extraction holds about 3,650 PSP devices, each about 12 µs a Newton
       iteration, and the ramp takes about 430 iterations a period (design
       notes, Converter).
   * - R12
     - 19.23 mW without the encoder left no room for it.
     - serious
     - NMOS-only switches halve the switched gate load; tail mirror at about
       110 µA at tt.
     - adc_ramp power_mw at tt (whole run on commit f3a6e5c, extracted slice):
       19.29 mW without the encoder, 19.41 mW with the encoder's 0.115 mW
       from OpenSTA (row at 20 mW met, over the plan's 17 mW).
   * - R13
     - The S5 and S6 dummies on a 1.5 VDDA line would see 1.69 V at fast_cold.
     - serious
     - The dummies are on the plain PHI1B line. PHI1X is about 1.40 VDDA at
       fast_cold, and the booster's devices have their wells on the boosted
       node.
     - comparator_timing gate_stress_v: 1.369 V (tt), 1.282 V (slow_cold),
       1.254 V (slow_hot), 1.527 V (fast_cold); 1.531 V at ff, 1.32 V, 85 C and
       1.534 V at ff with wcs passives (doc/crossings.rst, schematic slice).
       Row at 1.65 V met.
   * - R14
     - The far slices' kick lands on the near slice's decision.
     - serious
     - S1 and S2 open before S7, so the regenerating slices no longer reach
       the input lines.
     - comparator_timing edge_threshold_mv: -44.8 mV (tt), -33.2 mV
       (slow_cold), -34.4 mV (slow_hot), -56.0 mV (fast_cold), against ±3.1 mV;
       open after six recorded attempts (design notes). The groups at mean taps agreed
       with a whole-array deck within 0.54 mV at tt, in a run before the last
       clock-generator changes.
   * - R15
     - The autozero budget compared a gate offset with an input offset.
     - minor
     - The reduction is input to input, about 1 + Ad.
     - comparator_zeroing prints the reduction and α; comparator_reset prints
       Ad at every corner.
   * - R16
     - RS alone spread the bias 53 to 266 µA.
     - serious
     - Tail M5 mirrored from bias_gen, whose reference resistor hangs from
       VREFP. Its start-up is in the startup bench.
     - comparator_reset idd_ua: 115 (tt), 54 (slow_cold), 73 (slow_hot),
       197 (fast_cold). startup_periods 2 or fewer at every corner and at the
       five crossings.
   * - R17
     - The track-delay and edge budgets were looser than the model rows allow.
     - serious
     - Rows track_spread at 15 ps and edge_threshold at ±3.1 mV.
     - Both open. With S1 and S2 opening early, the track delay is read when
       they open, against the line's source, so it holds the settling error of
       the bootstrapped line: 590 to 1106 ps.
   * - R18
     - S7 opened 29 to 38 ps before S1 and S2; the order margin held S7
       against their closing.
     - minor
     - R7, an rppd ahead of C7, delays PHI7B.
     - comparator_timing switch_order: 21 to 44 ps; crossings 6 to 44 ps.
   * - R19
     - The encoder flow assumed the thermometer 1.7 ns after CLK; at slow_cold
       it settled 2.76 ns after.
     - serious
     - Register on ECLK, PHI7B inverted, as S7 opens in the next period.
     - adc_ramp thermometer rows met at every corner; encoder setup slack 0.36 ns.
