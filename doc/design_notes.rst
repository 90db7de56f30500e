Design notes
============

Each entry records a failure met while designing, its cause and the fix.
Figures come from schematic runs of the benches named in the entry.

Comparator slice
----------------

Slow regeneration
   M3 and M4 were first drawn at 16/1 µm, which gave a regeneration time
   constant of about 0.5 ns. They are now 5.5/0.2 µm.

Bias spread over corners
   With the NMOS sources on VSSA the slice current spread 4.6 to 1 from
   slow_cold to fast_cold. A 1 kΩ rppd (RS) in the common source now sets most
   of the bias. The spread is still 53 to 266 µA, over the 200 µA budget at
   fast_cold, where about 30 µA is buffer shoot-through.

Loop gain spread
   S7 at L = 1 µm gave gmP·R7/2 from 0.75 to 0.88 across corners. At L = 0.3 µm
   R7 follows 1/gmP closely enough for 0.77 to 0.88.

Buffer switching point
   A 1/0.3 µm PMOS in N1 and N2 switched only 28 mV above VDDA/2 at slow_cold,
   which risks set and reset together when S7 closes. It is now 3 µm wide, and
   the smallest margin is 55 mV.

Memory offset from S5
   S5 and S6 at 1 µm left 0.7 mV of systematic offset from the previous
   decision at tt. They are now 2 µm wide.

Line error from oversized S1
   S1 and S2 at 6/12 µm and L = 0.3 µm left 48 mV of error on the input line
   when S7 opened, because their own capacitance loads the line. They are now
   3/6 µm at L = 0.13 µm, which roughly halved it.

Reset measurement latched
   Measuring the loop gain with S7 open during autozero latched the pair, since
   the gates follow the drains only through S5 and S6. comparator_reset now
   takes it from the hold-state time constants of X-Y with a small test current.

Autozero memory at the slow corners
   At slow_cold, autozero does not clear the previous decision. After a 50 mV
   sample P-Q still holds 5 mV and G1-G2 2.4 mV when autozero ends, because the
   regeneration swings the gates by up to 240 mV and the gate loop settles with
   a time constant of about 0.3 ns. The offset search then sees about ±10 to
   17 mV of hysteresis, and the 40-seed sigma is 13.6 mV at slow_cold and 6.4 mV
   at slow_hot, against the 2 mV row. Larger S3 and S5 cut the memory about five
   times but loaded the line and slowed the decision further. The way out is the
   plan's fallback of NMOS switches on a boosted phase. With those switches, the
   S9A and S9B pull-down and the longer first PHI8B window below, the 40-seed
   sigma on the extracted slice is 1.50 mV at slow_cold and 1.16 mV at
   slow_hot (comparator_offset, signoff sim).

Clock generator
---------------

Line drivers too weak
   The first clock generator let PHI1 fall 0.33 ns after the CLK rise, with
   270 ps of non-overlap and a 184 ps PHI2 edge. The slice switches load each
   phase line with 1 to 3 pF of gate, not the 0.6 pF first assumed. The line
   drivers are now three tapered stages (256 and 512 µm final widths, fingered)
   and CLK feeds the NOR gates directly.

PHI7B and PHI8B rose after PHI1
   Their NAND gates took the driven PHI2 line, one stage late. They now take
   the PHI2 pre-driver node.

Delay capacitor under the MIM minimum
   A 1 µm wide cap_cmim is below the kit's 1.14 µm minimum width. It is now
   1.2 µm wide.

S7 opened before S1 and S2
   Taken where each channel turns off, S7 opened before the later of S1 and S2
   at every corner: by 31 ps at tt, 38 ps at slow_cold, 32 ps at slow_hot and
   29 ps at fast_cold (comparator_timing, extracted slice). The bench had held
   S7 against S1 and S2 closing, so its margin of 178 ps at tt did not show it.
   PHI7B started to fall about 35 ps before PHI2XP and PHI2XN. S7, with its gate
   at VDDA and X and Y near 0.5 V, is off within the first 0.3 V of that fall,
   while S1 and S2, driven about VDDA above the lines, conduct through half of
   theirs. The pair therefore began to regenerate with its plates still on the
   input lines. These changes were run on the comparator_timing deck, without
   its edge search unless stated:

   - C7 at 7.5 x 7.5 µm: S7 followed S1 and S2 by only 5.6 ps at fast_cold,
     while at slow_cold it opened 97 ps later than before and the 3 mV decision
     of slice 32 never reached the latch. The C7 delay is set by the 2 µm
     inverter L3, so it triples from fast_cold to slow_cold, while the gap to
     close grows only from 29 to 38 ps.
   - A faster PHI2X pull-down path (G2SPC at 24 µm, M2 at twice its width), so
     that S1 and S2 open earlier: margins of 24 to 91 ps, but on the whole bench
     the edge thresholds grew by 5 to 35 % (-52.0 mV at slow_cold against
     -38.6 mV), more than a tenth. Left out.
   - PHI7B held high until PHI2XP and PHI2XN had fallen, sensed through two
     cascodes at VDDA into a three-input NOR: the order held by 180 ps at tt,
     but the 3 mV decision took 0.19 ns longer. Left out.
   - R7 at 0.5 x 7 µm with C7 at 3.5 x 3.5 µm, so that the poly RC sets most of
     the delay: 24 to 32 ps at the four corners, but -6.1 ps at ss, 1.08 V, 0 C
     with bcs passives (make crossings, schematic slice), where the short RC
     meets the slow PHI2X path. With G2SPC at 12 µm added, the 3 mV decision
     no longer completed at slow_cold. Driving the gates of a larger L4 instead
     of C7 halved the dependence on the passives, but the slow_cold decision
     failed before the ss crossing with bcs passives reached 25 ps.

   R7, a 0.5 x 3.5 µm rppd, now sits between L3 and C7, and C7 stays at
   5 x 5 µm, so the delay has a poly share and an inverter share. S7 now opens
   28.6 ps (tt), 44.0 ps (slow_cold), 40.8 ps (slow_hot) and 20.8 ps (fast_cold)
   after the later of S1 and S2, and 6.4 to 44.1 ps after them at the five
   crossings (trimmed deck, schematic slice). With the pair regenerating only
   after the plates float, the edge thresholds fell to -44.8 mV (tt), -33.2 mV
   (slow_cold), -34.4 mV (slow_hot) and -56.0 mV (fast_cold), and the track
   spread to 590 to 1106 ps. The 3 mV decision takes 1.82 ns at slow_cold and
   1.67 ns at slow_hot, against 1.70 and 1.60 ns before (comparator_timing,
   signoff sim at each corner).

   With R7 in place the whole converter lost its operating point at slow_cold:
   gmin stepping and source stepping both failed in adc_ramp. The deck now gives
   the clock generator the autozero-state hints of comparator_timing, and then
   starts without stepping.

comparator_timing bench
-----------------------

Memory read during charge injection
   The first memory figures (16 to 58 mV) were read at the 50 % point of PHI1
   and so included the switch charge injection. They are now read at the CLK rise.

Negative track delay at slow_cold
   The input line crosses a level more than once because of the kick and the
   kickback after S7 opens, so the first crossing gave -34 ps. The delay now
   uses the last crossing of the line and the plate crossing after it.

Search operating point failed after reset
   At slow_cold the bisection lost its operating point after ``reset``, since
   the SR latches have a metastable DC solution. The search now alters series
   sources without a reset and gives .nodeset hints for the latches and clock nodes.

Biased threshold at slow_cold
   Near the threshold OUTP and OUTN were both still low when the search read
   them, giving 33 mV instead of 13 mV. The search now reads Y against X.

Planted fault not seen
   The first post assumed that S7's gate is PHI7B, so the s7_on_phi2b patch left
   the margin at +109 ps. The switch wiring is now read from the simulated netlist.

Converter
---------

Outer codes lost to the kick on the input line
   The first whole-converter runs at tt read code 3 to 4 with the input held at
   -416 mV and code 60 at +416 mV, so at least six codes would be missing on the
   ramp. When S1 and S2 close, the 63 sampling branches, precharged at their taps,
   pull the two lines towards each other. The line recovers with a time constant
   of about 0.2 ns, not the 70 ps of the plan, because each branch puts about
   60 fF on the line behind the kilo-ohm on-resistance of a mid-rail transmission
   gate. S8 opened 0.22 ns and S7 0.42 ns after PHI2, so slice 63 saw its
   threshold 61 mV high at tt and 100 mV high at fast_cold (comparator_timing,
   edge_threshold_63_mv). S8 and S7 now open later: an rppd resistor in front of
   the PHI8B delay capacitor makes that delay an RC time, which moves far less
   across corners than the inverter and capacitor it replaces. At tt S8 opens
   0.55 ns and S7 0.71 ns after S1 and S2 close, and the slice 63 threshold error
   falls to 8.3 mV. The cost is decision time at the slow corners (1.63 ns at
   slow_cold against the 1.4 ns row). A first try with a larger capacitor alone
   made PHI7B so late at slow_cold that S7 never opened inside the comparison phase.

Full-converter transient far over its CPU budget
   The plan budgeted 10 CPU minutes for the 136-period ramp. The whole array
   costs about 31 ms of model evaluation per Newton iteration (about 2,900 PSP
   devices), and any XSPICE device sets ngspice's truncation-error tolerance to 1,
   which doubled the time points. adc_ramp therefore sets ``xtrtol=7``, KLU and
   ``reltol=1e-3`` for its own transient and runs in about 70 CPU minutes at tt,
   so it has ``minutes = 100``.

   With the slice simulated from its extraction the ramp still took about 57
   CPU minutes, against 20 in the revised plan. The extraction gives 44 PSP
   devices a slice against 28 in the schematic (each finger of M1 to M5 is a
   device, and four dummies sit on the rails), so with the latches, buffers and
   clock generator the run holds about 3,650 PSP devices, at about 12 µs each a
   Newton iteration. Over 12.5 periods at tt, 90 % of the transient's CPU time
   went to loading the devices, with 108 accepted time points a period spread
   over both halves of the clock and one point in five rejected by the
   truncation error; a higher iteration limit (itl4 at 30) changed nothing, and
   abstol at 1e-10 with vntol at 1e-5 took 2 % off.
   On the first 16 periods, xtrtol at 14 or reltol at 2e-3 took a quarter of the
   iterations off with every thermometer bit equal; both together, or xtrtol at
   28, changed bits and raised the power by 3 %. adc_ramp now runs at xtrtol 14.
   On the whole ramp at tt the codes matched the run at 7 but for one sample at
   the threshold of slice 58, and the supply power rose by 0.7 %. At slow_cold
   the one bubble of the last run at 7 (a slice at its threshold read late) did
   not come back at 14, so ramp_bubbles is met at every corner in a run that a
   solver tolerance can tip. That leaves
   the ramp at 40 to 45 CPU minutes (whole run on commit 905a16b), twice its
   budget, and six such ramps alone
   (four corners, 400 MS/s and the model agreement) exceed the 240 CPU minutes
   of the whole run, so CI cannot finish inside 120 minutes on 2 cores with the
   array at transistor level. Fewer devices would need the fingers of M1 to M5
   as one device each in the extraction, or dummies that are not devices.

Encoder register ahead of the thermometer
   The encoder flow took the thermometer at most 1.7 ns after the CLK rise,
   from the 1.4 ns decision row. That row counts from PHI2XP, which rises about
   0.5 ns after CLK at the slow corners, it is missed there, and the final
   latch, the SR latch and the kit buffer come after it. The transistor ramp hid
   the gap, because its encoder runs in d_cosim with a 5 ps delay. Once adc_ramp
   timed the encoder inputs, the last thermometer transition came 2.76 ns after
   the CLK rise at slow_cold, and with that arrival the encoder's setup slack was
   -0.76 ns (encoder_flow), so the register at the next CLK rise could take a
   code from a thermometer still settling. The path from the encoder inputs to
   the register takes 1.35 ns at the slow Liberty corner, so no encoder mapping
   would close it. The register now takes the code on ECLK, PHI7B inverted by a
   kit inverter, which rises when S7 opens in the next period, 0.64 ns (fast_cold)
   to 1.38 ns (slow_cold) after the CLK rise. The thermometer settles at most
   1.29 ns after ECLK, and the next decision cannot reach the latches before the
   final latches fire, after S7 opens (adc_ramp at each corner, extracted slice).
   PHI2XP would have moved the register by only 0.5 ns at the slow corners, and
   PHI8B has two windows a period, so neither was used.

Thermometer port of the co-simulation
   The Icarus shim of d_cosim carries at most 32 bits a port, so one 65-bit input
   vector arrived garbled. The wrapper takes the control pair and the thermometer
   in two words of 31 and 32 bits.

Switch drive, bias and autozero
-------------------------------

These entries follow the change to NMOS switches on a boosted autozero line
(PHI1X, about 1.45 VDDA) and on two bootstrapped input-switch lines (PHI2XP and
PHI2XN, about VIN + 0.8 VDDA), with a tail mirrored from bias_gen.

Bias spread with a supply-referred tail
   The first tail mirror took its reference current through an rppd from VDDA,
   so the slice current followed the supply and spread 53 to 228 µA from
   slow_cold to fast_cold (comparator_reset). About 56 µA of the fast_cold figure
   is shoot-through in N1 and N2, whose input sits near its switching point in
   autozero. The reference resistor now hangs from VREFP, which does not move with
   the supply, and the slice current is 54 to 197 µA.

Bias line too slow to start
   With a 0.6 pF decoupling capacitor on VBN and 63 tail gates of 24/0.5 µm
   (about 7.5 pF), a 25 kΩ reference left VBN rising for more than 20 periods,
   and the startup bench counted 8 to 12 periods or none. The capacitor is gone,
   the tails are 24/0.3 µm and the diode carries half the tail current, so the
   startup bench now counts one or two periods at every corner.

Latched swing not cleared at the slow corners
   At slow_hot the slice decided a constant +20 mV alternately high and low
   (startup bench), and at slow_cold comparator_zeroing found no threshold inside
   its window. S8 and S7 on a plain VDDA line have almost no overdrive at the X and
   Y common mode of 0.5 V when VDDA is 1.08 V, so they could not break the
   latched pair in the first PHI8B window. X-Y was still 0.2 to 0.4 V when S5 and
   S6 closed, and the gates kept 5 to 16 mV of the previous decision. S9A and S9B
   now pull X and Y to VSSA through S9 in that window, with the full VDDA of
   drive. S9 is on PHI2B, so the second window leaves X and Y alone. The first
   window ends about 0.15 ns after PHI1X rises, so the gates start autozero equal,
   and PHI1X rises two gate delays earlier than in the first cut. The reduction of
   comparator_zeroing went from no value to 9 to 38 at the four corners.

Offset bench started from an unsettled autozero
   comparator_offset and comparator_zeroing took the stored gate difference from
   the operating point, where the booster has not lifted PHI1X yet (0.55 V at tt),
   and their previous decision followed the searched input, so the memory of that
   decision made the search hysteretic. They now read the second autozero, and
   the first comparison always sees -20 mV. One slow_cold mismatch sample lost its
   operating point, which hints for the latch and the phase lines now prevent.

Edge thresholds moved by the far slices and the bootstraps
   With S1 and S2 closed to the CLK fall, the thresholds of slices 1 and 63 sat
   27 mV out at tt and 40 mV at fast_cold (comparator_timing), and the ramp at tt
   lost codes 0 and 63. The far slices regenerate first, their gates follow X and
   Y through Cgd of M1 and M2, and the low-resistance bootstrapped switches pass
   that kick to the input lines. S1 and S2 now open with S8, before any slice
   regenerates. The lines themselves still settle too slowly: each bootstrap
   draws the gate charge of 63 S1 switches (about 0.7 pF) from its input line, and
   the line was still 11 to 15 mV off its source when S1 opened at tt. Three
   placements of that opening were tried: 0.1 ns after S7 (31 mV at tt, 46 mV at
   fast_cold), with S8 after a 2.25 times longer RC (18 mV and 25 mV) and the same
   with a stronger RC driver (20 mV and 28 mV). The row stays open. The longer
   delay costs decision time at the slow corners (1.60 ns at slow_cold against
   1.4 ns), and with P floating after S1 opens the gate follows X more, which
   slows the regeneration.

Wire loads of the drawn slice
   The first schematic estimates were 3 fF on X and Y, 2 fF on the gates and
   4 fF on P and Q. The extraction of the drawn slice gives 31 fF on X, 30 fF on
   Y, 17 and 16 fF on G1 and G2 and 12 fF on P and Q, because X and Y run the
   full width of the slice to reach both halves of the common-centroid pairs.
   With these loads in the schematic, the 3 mV decision at slow_cold went from
   1.60 to 1.83 ns, the memory at slow_cold from 6.8 to 23.7 mV, and the edge
   threshold at tt from 20 to 30 mV (comparator_timing, whole sign-off run on
   commit ceb3ad6). The offset and zeroing searches at the slow corners found no
   threshold, because the autozero loop no longer settles within the CLK low
   time. The slice was then redrawn with every device on X or Y in three
   adjacent rows, X and Y on short Metal5 columns and M1 and M2 sharing their
   drains. The extraction now gives 11.5 fF on X and Y, 11.4 and 10.8 fF on G1
   and G2 and 9.7 and 9.5 fF on P and Q, for 1194 µm² against 1053 µm².

Slice simulated from its extraction
   signoff/flash_adc.toml was set to simulate adc_slice from its extracted
   netlist (capacitance only), on the first drawing of the slice. Extraction renumbers the devices and splits M1 to M5
   into fingers, so the comparator_timing post finds each switch by the two
   nets of its channel and its gate net, and comparator_zeroing became a
   command bench that finds the fingers of M1 (X to CS, gate G1) and shifts
   every one of them. A switch whose gate sits on another net is still
   measured as wired. Both planted faults now patch the layout script as well,
   because the extraction does not follow the schematic. On the schematic with
   its wire loads, the new post and the command bench give the figures of the
   old ones exactly.

   At tt the two netlists give:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Schematic with wire loads
        - Extracted
      * - decision_ns
        - 1.464
        - 1.243
      * - order_margin_ps
        - 166.3
        - 181.9
      * - edge_threshold_mv
        - -30.0
        - -25.6
      * - memory_mv
        - 1.72
        - 32.67
      * - track_spread_ps
        - 466.7
        - 1246.6
      * - gate_stress_v
        - 1.366
        - 1.371
      * - residual_mv
        - 0.625
        - no threshold inside ±10 mV
      * - reduction
        - 14.89
        - not measured
      * - open_mv
        - 9.30
        - 8.89
      * - alpha
        - 0.537
        - 0.562

   Each extracted slice puts 11.6 fF on PHI1X, about 0.73 pF over the array on
   top of the 0.3 pF of line load that the benches add, and PHI1X then reaches
   only 1.43 V instead of 1.73 V (comparator_timing, before cycle 5). S4 passes REFN of slice 1 (0.79 V)
   with little overdrive, so Q is still 33 mV off its tap when autozero ends.
   In comparator_zeroing P - Q sits about 24 mV off the input after S1 and S2
   have closed, and both searches decide one way over the whole window. The
   extraction also shows couplings that the schematic loads do not have: 2.1 fF
   from G2 to RHI and 1.5 fF from VINN to each of X and Y. The 0.3 pF of line
   load in the benches is the vertical line across the 32 rows of the array,
   which reaches each slice's rails from outside, so the rails are not counted
   twice.

   On the extraction the planted s7_on_phi2b fault leaves order_margin_ps
   positive (101 ps at tt, 118 ps at fast_cold, against 182 and 118 ps
   without it). The switch_order row fails
   all the same, since slice 32 then never decides and the decision measure of
   comparator_timing finds nothing. The s8_on_phi1x fault can no longer be
   shown, because the clean zeroing_reduction row fails at tt as well.

First PHI8B window too short at slow_cold
   With the drawn wire loads the memory at slow_cold was 23.7 mV. The first
   PHI8B window lasted about 0.25 ns there, and the PHI8B line peaked at 0.71 V
   inside it, so S9A and S9B left the latched pair at 0.20 and 0.89 V. The gates
   started autozero about 0.2 V apart and the loop, with a time constant of
   about 0.5 ns, did not settle before the CLK rise. Two more inverters (E2, E3)
   now end the window about 0.1 ns later, and PHI8B reaches 1.0 V in it. S3 and
   S4 are 2 µm wide, because at a 0.8 V tap they have only about 0.25 V of
   overdrive at slow_cold. With the loads of the redrawn slice in the schematic,
   comparator_timing gives a memory of 2.9 mV at slow_cold, 2.2 mV at slow_hot
   and 0.35 mV at tt, and comparator_zeroing a reduction of 26.5, 13.4 and 13.8 at
   slow_hot, tt and fast_cold, and 17.0 at slow_cold with the older loads, where
   it found no threshold at the slow corners before. The memory row is still missed at the slow corners.

Input line pulled by the bootstraps while S1 and S2 sample
   At slow_cold, in the cycle that sets the threshold of slice 63, VINP dips by
   100 mV when the bootstraps connect (about 0.7 pF of S1 gate charge drawn from
   the line) and is still 5.5 mV low, with VINN 10 mV high, when S1 and S2 start
   to open. As PHI2X falls, a second dip of 20 to 40 mV arrives before S1 is off.
   SW2 has its gate pulled only to VDDA, so it stays on while T2 is above
   VDDA + |Vtp|. T2 then falls with PHI2X, CB2 pulls K2 down, and KS2, whose gate
   is PHI2X, refills K2 from the input line. The error depends on the input
   level, so it shows in both edge_threshold and track_spread. A fourth attempt
   grounded K2 six inverter stages after the end of phase 2 instead of two. The
   threshold did not move (-23.7 against -21.3 mV at slow_cold), because the
   charge flows through CB2 and not through KG2, so that change was taken out.
   A fifth attempt added a PMOS from T2 to the gate of SW2, gated by PHI2X, to
   open SW2 once PHI2X starts to fall, and a sixth combined it with the later K2
   ground. The thresholds stayed at -20.5 and -21.0 mV at slow_cold and
   -33.9 and +34.0 mV at tt, because PHI2X and T2 fall together while SW2 is
   on, so that PMOS never gets its gate drive. Both were taken out.
   A fix needs SW2 driven off with its gate at T2 before PHI2X falls, which
   takes a gate drive above VDDA within the 1.65 V limit, or a bootstrap per
   slice that draws its own small gate charge. Neither is built, and
   edge_threshold and track_spread stay open.

Regeneration too slow at the slow corners
   At slow_cold, X - Y grows by only about 1.3 times every 100 ps once S7
   opens, a time constant of about 0.35 ns. The PMOS pair M3 and M4 has about
   0.6 V of gate drive at VDDA = 1.08 V, and each side carries 27 to 35 µA.
   S7 opens about 0.68 ns after PHI2X rises, because S8, S1 and S2 wait for the
   input line. These attempts were run with comparator_timing at slow_cold:

   - X and Y shortened in the layout (31 to 11.5 fF): 1.83 to 1.71 ns with
     10 fF loads in the schematic.
   - S7 opened sooner after S8 (C7 from 8 x 8 to 5 x 5 µm, gap 275 to 153 ps):
     1.80 ns together with the previous change and the longer PHI8B window.
   - M3 and M4 at 8 µm: the operating point failed at slow_cold and the change
     was dropped.
   - S7 at 1.8 µm, for a lower loop gain and a faster autozero: the 3 mV decision
     no longer completed inside the comparison phase.

   The 1.4 ns row needs more current in the latch at the slow corners. The
   slice current already spans 54 to 197 µA over the corners against the window
   of 50 to 200 µA, so the bias would first have to spread less. decision_time
   stays open at both slow corners.

Full-converter ramp still over its CPU budget
   A ramp took 42 to 47 minutes of one core in the whole run on commit ceb3ad6,
   against the 20 CPU minutes of the budget. Trapezoidal integration, KLU
   and reltol = 1e-3 are in use. On the first 17 periods at tt, a looser
   abstol = 1e-10 and vntol = 1e-5 kept every thermometer level within 5 µV and
   every output bit, but saved only 2.7 % of CPU time, so it was not kept.
   abstol = 1e-9, vntol = 1e-4 and chgtol = 1e-13 flipped one thermometer level,
   so it was dropped. On the extracted slice, with about 150 coupling capacitors
   in each slice, a ramp takes about 56 CPU minutes, and three of four ramps run
   beside seven other jobs hit the 80-minute limit of the bench, which is now
   100 minutes. The whole `make test` needs about 520 CPU minutes and cannot
   finish in 120 minutes on two cores.

Boosted lines short on the redrawn slice
   The first redraw, with X and Y at 11.5 fF, had two PHI1X rails and two PHI2B
   rails joined on both sides of the axis, and its extraction put 28 fF of
   PHI1X and 28 fF of PHI2B wiring on each slice, against 12 fF before. Over 63
   slices PHI1X then carried about 2.6 pF instead of 0.95 pF. On the extracted
   slice at slow_cold, with CB1 at 62 x 62 µm, PHI1X took more than 1 ns to rise
   and reached only 1.34 V by the end of autozero. With the whole booster scaled
   about 2.5 times, the comparator_timing post found S2 of slice 1 not closing
   in cycle 3. comparator_zeroing found no threshold inside ±10 mV at tt and at
   slow_cold with every booster size. A probe of that deck at tt with no input
   showed P - Q at +25 mV when S1 and S2 opened, because PHI2XN carried 10 fF of
   wiring a slice against 6.4 fF on PHI2XP, so its bootstrap drew more charge
   from VINN, which had not recovered. Other pairs were off too (G2 to RHI
   1.3 fF against 0.01 fF from G1, P to VINP 1.35 fF against 0.85 fF from Q to
   VINN).

   The slice was redrawn again. S3, S4, S1D and S2D moved into the inner row, so
   PHI1X and PHI2B need one rail each (7.6 and 7.8 fF a slice). VINP and PHI2XP
   come from the left edge and VINN and PHI2XN from the right, each half
   routed as the mirror of the other, and every listed pair now matches within
   10 % or 0.1 fF. X and Y are 12.9 and 12.7 fF, P and Q 12.4 fF, and the slice
   is 27.0 x 49.2 µm (1328 µm²). CB1 is now 50 x 50 µm (3.75 pF) with SW1, K2,
   PRE1 and the PHI1X pull-down scaled by 1.5, for about 1.45 VDDA on the 1.4 pF
   of line that the rails and the S3 to S6 gates make. On the extracted slice
   comparator_zeroing then gives a reduction of 12.1 at tt and 8.0 at slow_cold,
   and signoff/flash_adc.toml simulates the extraction again.

Operating point of mismatch samples
   With the longer PHI8B window, 4 of the 40 mismatch samples of
   comparator_offset at slow_cold lost their operating point ("timestep too
   small"), so the offset_sigma row had no figure there. The offset and zeroing
   decks now give the clock generator's inner nodes the same hints as
   comparator_timing, and sample 7, one of the four, then converges (offset
   -6.4 mV).

Planted S7 fault missed by the closing-edge margin
   The planted fault s7_on_phi2b puts S7 on PHI2B, so that it opens on the edge
   on which S1 and S2 close. On the extracted slice with the present clock
   generator, PHI2B falls after PHI2X has risen, and S7 still opens after S1 and
   S2 close: switch_order, which then held S7 against S1 and S2 closing, stayed
   met under the fault (109.8 ps at tt, 0.7 ps at slow_cold, 73.3 ps at
   slow_hot, 106.8 ps at fast_cold). The row now holds S7 against S1 and S2
   opening, and with the patch applied it fails by 261 ps at tt
   (comparator_timing, signoff sim).

Memory at the slow corners
   The memory row (1.25 mV) is met at tt and fast_cold and missed at the slow
   corners. These attempts were run with comparator_timing:

   - A longer first PHI8B window and S3 and S4 at 2 µm: 23.7 to 2.9 mV at
     slow_cold on the schematic with the redrawn slice's loads.
   - X and Y shortened in the layout (31 to 11.5 fF): 23.7 to 18.0 mV at
     slow_cold with 10 fF loads in the schematic, before the other changes.
   - S7 at 1.8 µm, for a lower loop gain and a faster autozero loop: the 3 mV
     decision no longer completed inside the comparison phase, so the change was
     dropped.
   - The larger PHI1X booster on the extracted slice with single clock rails:
     2.29 mV at slow_cold and 1.39 mV at slow_hot.

   What is left is the autozero loop itself. At slow_cold it settles with a
   time constant of about 0.5 ns, and about 1 ns of autozero remains after the
   first PHI8B window, so a full-scale step on P leaves about 0.5 % of itself.
   A faster loop needs more gm in M1 and M2 at the slow corners, which runs
   into the same bias spread as decision_time.

Run time of the block benches
-----------------------------

comparator_offset over its CPU budget
   A mismatch sample took about 1.8 CPU minutes (124 s for one slow_cold
   sample run alone), about 145 CPU minutes for the 80 samples. Each of its ten transients started with
   ``alterparam`` and ``reset``, which expand the whole netlist again (1.2 s a
   run), and ran gear at reltol 1e-4. The deck now sets the two input sources by
   ``alter`` and runs trapezoidal integration at reltol 1e-3 with KLU, as
   adc_ramp does: 53 s on the same sample, and 0.5 to 1.0 minute a sample (55
   for the 80) in the whole run on commit 905a16b. On seeds 1 to 3 at slow_cold and
   slow_hot the offset was the same to the last bisection step, alpha moved by
   less than 0.01 %, and offset_open_mv by up to 1.3 %. comparator_zeroing got
   the same change (from about 4 to 1.0 to 1.3 minutes a corner); its reduction stayed at
   12.06, 14.01 and 13.47 at tt, slow_hot and fast_cold, and at slow_cold the
   residual moved by one bisection step (39 µV), which took the reduction from
   8.30 to 7.98.

comparator_timing over its CPU budget
   comparator_timing takes 5.7 to 7.0 CPU minutes a corner (whole run on
   commit 905a16b), against 3. With
   trapezoidal integration at reltol 1e-3 the slow_cold run stopped with
   'timestep too small' on CLK. Gear at reltol 1e-3 with KLU took 2.8 minutes but
   moved the memory at slow_cold from 2.29 to 2.04 mV, more than the row's
   resolution allows, so the bench keeps gear at reltol 1e-4 and stays over its
   budget.

Model and its block runs
------------------------

Track delay read from a static error
   comparator_timing reads the plate's lag behind the source on a 0.1 V/ns ramp
   as a delay, and finds 606 to 1134 ps of spread over 0.4, 0.6 and 0.8 V. Taken
   into the first model as it stands, that delay scaled with the slope of the
   140 MHz tone (up to 0.35 V/ns) and gave 2.9 bits at tt. The block run of
   adc_model now reads the same plate on a still input at the same level and
   takes that static error off. The rest is 64, 76 and 41 ps at tt and 91, 139
   and 31 ps at slow_hot, so most of the row's spread is the level-dependent
   static error that the bootstraps leave on the lines. The static part reaches
   the model as the gain loss through the edge errors. The track_spread row keeps
   its definition and stays open.

Operating point of 40 mismatched slices
   The offset deck of adc_model, 40 slices on one clock generator, failed its
   direct operating point at slow_cold mismatch samples, failed gmin stepping
   after it and found a solution by source stepping, 130 s of one core. Gmin
   stepping is now skipped (gminsteps = 0) after 100 direct iterations. On the
   seed 1 sample that took 31 s, to the same solution within 20 µV.

Planted circuit fault of the model
   A first version of the fault drew C1 and C2 at a quarter of their area. The
   block runs probe X, Y, P and Q inside the slice, and in the extraction of a
   changed layout these nets lose the names that the sign-off gives them, so
   the run stopped before the model. The fault now halves the sides of CB1,
   the PHI1X booster in clock_gen, which is simulated from its schematic. With
   it, at tt a slice 10 mV from its threshold decides the wrong way after
   autozero, and at slow_cold the slice with 100 mV of overdrive no longer
   decides, so adc_model gets no figure at either corner.

Circuit failure reported as a bench failure
   With the CB1 fault, every adc_model run exited 1 (at tt and fast_cold the
   decision slice at -10 mV decided OUTP, at slow_cold and slow_hot a decision
   slice did not decide in cycle 6). The sign-off counts a command that exits 1
   as a broken bench, not as a missed row, so the fault could not count as
   caught. The block runs now mark a slice that decides the wrong way or not at
   all as the circuit failing; adc_model then says so on its output, prints no
   model figure and exits 0, and the model rows fail as not measured. A failed
   simulation, reading or model build still exits 1.

Double bubbles that a three-input majority keeps
   For codes 2 to 61, flipping T(c-1) and T(c+2) at once leaves a bubble after
   the majority, and the encoder gives c - 1 or c + 1. No three-input majority
   removes this pattern. encoder_bench draws its random double bubbles among the
   pairs that the majority removes and reports any draw it had to replace.

Model against the transistor ramp
   model_agreement at tt found 17 of 128 samples one code apart (18 once the
   ramp ran at xtrtol 14, which moved one transistor code). The model's
   code is one lower above mid-scale and one higher below it, so its gain loss
   is too large in the interior. The block run's one-run edge estimate (the
   plate difference when S1 and S2 open) reads -51.1 and +52.4 mV for slices
   1 and 63, against -49.2 and +48.0 mV from the bisection of comparator_timing.
   The same model on the same transistor codes, run apart from the bench:

   - with the bisection's edge errors: 3 samples differ;
   - with those and the bisection's mean offset (-0.74 mV): 5 samples;
   - with the block run's edges and no mean offset: 20 samples.

   Two attempts at an edge threshold that includes the comparator's own
   decision were run apart from the benches, on the timing deck of the
   model_agreement block runs at tt (cycles 1 to 3 only), with the model then
   run on the stored transistor codes of the ramp at xtrtol 7:

   - Attempt 1: two more runs with the input 5 mV either side of the plate
     estimate, and Y - X interpolated to zero 150 ps after PHI7B falls, as the
     offset deck reads offsets: 49.25 and -50.22 mV, and 9 samples differ. The
     interpolated edge moves from 54.2 to 48.9 mV as the read moves from 0 to
     200 ps after PHI7B, so an early read does not foretell the decision.
   - Attempt 2: copies of slices 63 and 1 fed from buffered copies of the input
     lines, clock lines, bias and taps, with thresholds shifted in 1 mV steps,
     decide in one run. With the input at the nominal thresholds they put the
     edges near 44 mV, because the line's error depends on its own level. With
     the input at the plate estimates they flip between 48.4 and 49.4 mV and
     between -50.1 and -49.1 mV; their decision levels put the edges at 48.7
     and -49.7 mV, and 6 samples differ (5 at the middles of the brackets).
     The run of cycles 1 to 3 with the 16 copies took 48 CPU seconds at tt,
     against 23 s without them and 62 s for the whole timing deck.

   The figure moves by about six samples for each millivolt of edge error.
   comparator_timing's bisection (48.0 and -49.2 mV, gear at reltol 1e-4)
   gives 3; the model's own timing deck, at trap and reltol 1e-3 with the other
   slices lumped, puts the decision edges about 0.6 mV further out. Neither
   attempt was built into the block runs at the time.

Model agreement lost when S7 moved after S1 and S2
   Once S7 opened after S1 and S2, the regenerating pair no longer kicked the
   plates through the lines, and the edge thresholds of slices 1 and 63 moved
   in by about 4 mV at tt (comparator_timing). The one-run edge estimate of the
   block runs reads the plates 50 ps before PHI8B falls, before any of this
   happens, and stayed at 50.9 and -50.6 mV, so model_agreement found 41 of 128
   samples differing in the whole sign-off run on commit 0ff2688, against 18
   before. Read at the instant S1 and S2 open, the plate difference gives
   only 26 mV, because the decision also takes the S1 and S2 turn-off charge.
   The block runs now take the edges from the decisions: cycles 1 to 3 of the
   timing deck run three more times with the inputs of slices 1 and 63 moved
   off their thresholds, starting at the one-run estimate and 8 mV inside it,
   and the edge is the input at which Y - X, 150 ps after PHI7B falls, crosses
   zero, from the last probe and the nearer of the first two. At tt this gives
   42.6 and -43.8 mV, and the model on the stored transistor codes of that run
   differs in 9 samples (run apart from the bench), as model_agreement does in
   the whole sign-off run on commit 260720c. Each probe takes about 8 CPU
   seconds at tt.
