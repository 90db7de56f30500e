# smidge-flash

smidge-flash is a 6-bit, 300 MS/s flash ADC hard macro for the read channel of a hard-disk drive, in IHP SG13G2 with the 1.2 V sg13_lv devices. It converts with one clock of latency. Its 63 comparators are fully differential autozero regenerative comparators, which store their own offset on the sampling capacitors in every cycle, so the input pairs stay small. The design follows the comparator of "Design of a 6-bit 800 Msample/s DSDA A/D converter for HDD read channel" (Section 3) and its direct thermometer-to-binary equations (Section 4), with the B3 equation corrected.

```
 VINP, VINN --------+--------------------------------------------------------+
                    |                                                        |
 VREFP -[64 x rppd, folded at tap 32]- VREFN                                 |
            tap k, tap 64-k --> 63 x adc_slice --OUTP/OUTN--> 63 x sr_latch --T0..T62--> encoder --> D[5:0]
                                S1..S9, C1, C2, M1..M5,                     (kit buffer load)    majority,
 VREFP --> bias_gen --VBN-----> N1..N4, rppd segment                                             equations,
 CLK, VINP, VINN --> clock_gen --> PHI1X (boosted), PHI2XP, PHI2XN (bootstrapped), PHI1B,        register
                                   PHI2B, PHI7B, PHI8B
   +---------------------------------------------------------------------------------------------> CLK
```

Comparator k compares the input with taps k and 64-k of the string, so its threshold is (k - 32) x 12.5 mV. All its switches are NMOS. During autozero (CLK low) S3 and S4 put the taps on the capacitor plates P and Q, S5 and S6 close each NMOS gate onto its drain, and S7 loads X and Y, so C1 and C2 store the pair offset. Their gates sit on PHI1X, which clock_gen boosts to about 1.45 VDDA. At the start of autozero, S9A and S9B pull X and Y to VSSA and S8 shorts them, so no trace of the last decision reaches the gates, and S8 is open for the rest of autozero. When CLK rises, S3 to S6 open and S1 and S2 connect P and Q to the input lines. Their gates are bootstrapped from VINP and VINN, so their on-resistance hardly depends on the input level. S8 holds X-Y at zero while the lines settle, then opens together with S1 and S2, and S7 opens about 0.15 ns later to start the regeneration. The static latch holds the decision through the next autozero, and the encoder registers the code on the next rising edge of CLK. The slice's tail M5 mirrors a reference current that bias_gen takes from VREFP.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VINP, VINN | analog in | 0.6 V common mode, ±0.2 V each | differential input, 0.8 V full scale |
| VREFP, VREFN | analog in | 0.8 V, 0.4 V | ends of the reference string; VREFP also feeds about 54 µA to the bias reference |
| CLK | in | VDDA swing, 50 % duty | sample clock, 300 MHz |
| RST_N | in | VDDD swing | asynchronous reset of the output register |
| D5 to D0 | out | VDDD swing | offset-binary code, 0 below -387.5 mV |
| VDDA, VSSA | supply | 1.08 to 1.32 V | string, comparators, latches, clock generator |
| VDDD, VSSD | supply | 1.08 to 1.32 V | encoder and its input buffers |

## Results

The comparator slice is simulated from the extracted netlist of its layout (capacitance only) in every converter bench. The figures below come from the whole sign-off run `signoff run signoff/flash_adc.toml` on commit 598f19a through `.ci/run` in a fresh clone (8 cores, about 70 minutes), except the decision, switch order, threshold, memory, track, stress and zeroing rows, which are single-corner `signoff sim` runs of the same design. No model exists yet. The drawn slice passes DRC and LVS in `signoff run signoff/adc_slice.toml` (27.0 x 49.2 µm, 1328 µm²).

| Figure | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| Ramp errors at 300 MS/s (missing codes + falling steps + bubbles) | 0 | 4 | 6 | 4 | 6 |
| Missing codes | 0 | 4 | 5 | 4 | 6 |
| Falling steps | 0 | 0 | 0 | 0 | 0 |
| Samples with a bubble | 0 | 0 | 1 | 0 | 0 |
| Ramp errors at 400 MS/s (stretch) | 0 | 4 | | | |
| Power at 300 MS/s (mW), without the encoder | 20 at tt | 19.17 | 12.08 | 13.23 | 27.52 |
| Decision time, 3 mV overdrive (ns) | 1.4 at the slow corners | 1.14 | 1.70 | 1.60 | 0.80 |
| Switch order margin (ps) | 0 or more | 178 | 328 | 313 | 115 |
| Threshold error of slices 1 and 63 (mV) | ±3.1 | -49.2 | -38.6 | -38.7 | -65.6 |
| Memory of a full-scale previous sample (mV) | 1.25 | 0.44 | 2.29 | 1.39 | 0.12 |
| Track-delay spread at 0.4, 0.6, 0.8 V (ps) | 15 | 721 | 606 | 633 | 1134 |
| Largest gate-source or gate-drain voltage (V) | 1.65 | 1.369 | 1.282 | 1.254 | 1.527 |
| Autozero reduction of a 5 mV shift on M1 | 5 or more | 12.1 | 8.0 | 14.0 | 13.5 |
| Residual offset sigma, 40 seeds (mV) | 2 at the slow corners | | 1.50 | 1.16 | |
| Offset sigma with zeroing held off (mV) | stretch | | 5.86 | 6.15 | |

The rows that are not met, and the parts not built yet, stand in `signoff/pending` with their reasons. The block benches at the crossings of the operating ranges, recorded in doc/crossings.rst, were run on an earlier cut of the design.

Each full-converter ramp took about 57 CPU minutes, comparator_timing 5.5 to 6.7 minutes a corner, comparator_zeroing 3.8 to 4.3 minutes, a comparator_offset sample about 1.8 minutes, startup about 1.5 minutes and comparator_reset 13 seconds, so the whole `make test` takes about 520 CPU minutes. Reset loop gain and start-up (1 or 2 periods) are met at every corner in the same run.

## Use

On a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make sim` | netlists the cells, draws the slice, builds the encoder and runs the 128-sample ramp of the whole converter at the typical corner, printing the figures and the code of every sample; the 400 MS/s point runs beside it, each on one core for about an hour |
| `make test` | builds everything, runs the project's own tests (the exhaustive encoder test and the tests of the measurement scripts), then `signoff run` on each configuration in signoff/ and prints the open items |
| `make layout` | draws adc_slice with Magic into build/layout/ and renews doc/adc_slice_layout.png |
| `make crossings` | runs comparator_reset, startup and comparator_timing once at the crossings of the operating ranges and writes doc/crossings.rst, about 10 minutes on 8 cores |

`.ci/run` installs what the build needs and calls `make test`.

## Tools

The project needs ngspice 45 with the XSPICE d_cosim model, Icarus Verilog, xschem, Magic, Netgen, KLayout, tclsh 8.6 and the IHP SG13G2 kit under `$PDK_ROOT`. Magic draws the slice, and KLayout makes its picture; signoff runs the kit's KLayout DRC and a Magic and Netgen LVS on it. The sign-off command is `signoff`, a tool of the machine and not of this project. It judges every row of the specification from the project's benches, over the corners and mismatch samples. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem schematics and symbols: adc_slice, sr_latch, clock_gen, bias_gen |
| layout/ | the Magic script that draws adc_slice with its string segment, and the script of its picture |
| spice/ | the array (generated by spice/adc_array.tcl) and the top level |
| rtl/, cosim/ | the encoder and its d_cosim wrapper |
| benches/ | ngspice decks, their Tcl posts and the Tcl script that runs comparator_zeroing |
| scripts/ | measurement procedures and the reader that finds slice devices by their nets |
| tests/ | tests of the encoder and of the measurements, test inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the configurations (flash_adc for the converter, adc_slice for the drawn slice), the copy of the locked limits and the open items |
| sweeps/ | runs outside sign-off: the block benches at the crossings of the operating ranges (`make crossings`, recorded in doc/crossings.rst) |
| doc/ | design notes, the review table, the crossings record and the picture of the slice layout (made by `make layout`) |
