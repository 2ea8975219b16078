# lanetimeadc

lanetimeadc is a 6-bit, 25 MS/s time-based ADC for the receive channels of a wearable ultrasound patch, designed at transistor level on SKY130. Each input side is bottom-plate sampled on its own MIM capacitor, whose top plate is then discharged by a degenerated, cascoded current source until an inverter trips. The two trip edges (START from VINP, STOP from VINN) are spaced in proportion to the differential input, and a 63-stage Vernier delay line with one StrongARM phase detector per stage turns that spacing into a thermometer code. A mux-based encoder in SystemVerilog registers the 6-bit code on the next falling clock edge.

The full scale is 320 mVpp differential at 1.8 V around a 0.5 V input common mode, and it grows in proportion to VDD. The supply range is 1.62 V to 1.98 V and the temperature range is -40 C to 105 C.

```
VINP --1k--+                                      +--> START --> unstarved trim chain --> slow line (63 cells) --TAP--> D
           |  vtc_half (P) --- trip inverter -----+                                                      63 x phase_det --> T[62:0] --> encoder --> CODE[5:0]
VINN --1k--+  vtc_half (N) --- trip inverter -----+--> STOP  --> mid-scale (16 fast cells) --> fast line (63 cells) --TAP--> CLK
CLK -----> vtc_clock (sampling phases)                                                                 CLK --> encoder register
bias_core (beta multiplier, start-up) --> VTC discharge sources, line_bias (slow, TUNE_S), line_bias (fast, TUNE_F)
```

## Results

Every figure below comes from ngspice on the schematics of the blocks (no block is drawn yet, so nothing is extracted, and the model is not built yet). The runs are `signoff run signoff/lanetimeadc.toml` and `signoff sim signoff/lanetimeadc.toml BENCH --corner CORNER` on the current sources. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 105 C, low R and C). A row that is not met stands in `signoff/pending` with its reason. `signoff run` ends in `SIGNOFF OPEN`, so the design is not signed off.

Ramp codes of the whole converter at tt (`convert`, schematic), 16 samples from -208 mV to +208 mV differential:

```
0 0 0 0 4 10 16 22 29 35 40 46 52 58 63 63
```

| Figure | Limit | tt | ss_cold | ff_hot | Run | Source |
|---|---|---|---|---|---|---|
| Ramp errors (reversals, a missing 0 or 63, and detector decisions later than 30 ns after CLK falls) | 0 | 0 | 401 (top codes 51, 53; 400 late decisions) | 0 | convert, `signoff run` | schematic |
| Latest detector decision after the sampling edge | 30 ns | 23.2 ns | 39.97 ns | 13.7 ns | convert, `signoff run` | schematic |
| Supply power at 25 MS/s | 1.2 mW at tt | 0.895 mW | 0.673 mW | 1.369 mW | convert, `signoff run` | schematic |
| VTC deviation from its best-fit line | 1% of range | 0.16% | 0.010% | 0.70% | vtc, `signoff run` | schematic; the limit applies to the extracted VTC core, which is not drawn yet |
| VTC gain | | 10.29 ps/mV | 18.98 ps/mV | 5.12 ps/mV | vtc, `signoff run` | schematic |
| Ramp time at zero input | | 5.58 ns | 10.18 ns | 3.02 ns | vtc, `signoff run` | schematic |
| Full scale times 1.8 V/VDD | 288 to 352 mVpp | 303.4 mVpp | no value (a conversion outlasts its cycle, so the tap-62 edge belongs to the conversion before) | 228.7 mVpp | fullscale, `signoff run` | schematic |
| Slow and fast cell delays | | 258.6 and 209.6 ps | | 149.2 and 128.8 ps | fullscale, same run | schematic |
| Zero-input code (32 ideal) | | 24.6 | | 21.8 | fullscale, same run | schematic |
| Input-referred offset sigma, 20 samples | 6 mV at tt | 5.97 mV | | | offset, `signoff run` | schematic; the limit applies to the extracted VTC core |
| Bias error 2 us after VDD crosses 1.62 V | 1% | 0.001% | 0.001% | 0.001% | startup, `signoff run` | schematic |
| DNL and missing codes | 0.8 LSB, 0 | not in CI | | | linearity | |
| SNDR, 5.902 MHz at -1 dBFS | 31 dB | not built | | | model | model |
| Model full scale against the transistors | 3% | not built | | | model | model |
| Encoder testbench, reset test, slack and routing | | not built | | | encoder_sim, encoder_flow | |

`convert` runs ngspice's KLU solver with device bypass to stay inside the CI budget. Bypass moves the cell delays (`doc/design_notes.rst`): at tt the ramp codes sit within one code of a run without bypass, and the latest decision keeps 6.8 ns of margin, but away from tt the codes are not used as figures. `fullscale` runs without bypass, with a 50 ps step argument that reads its full scale 1.8% below a 10 ps run at tt. The planted start-up fault (`tests/faults/startup_open.patch`) reads a settle error of 100% at every corner, so `bias_startup` fails under it as it must.

At ss_cold the ramp misses code 63 and many decisions come after 30 ns, because the Vernier step does not track the VTC gain across corners and the cells are about twice as slow as the 120 and 70 ps they need. The zero-input code sits about 7 LSB below mid-scale, because the first cut has 16 fast mid-scale cells and an unstarved trim chain instead of a pair of 32 slow-biased and 32 fast-biased cells, whose difference would be 32 steps by construction.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its Icarus bridge (`ivlng`), xschem, Icarus Verilog, Tcl 8.6 with tcltest, and the sign-off command `signoff`, which the project needs and does not contain. `signoff run` ends with one verdict line, and only a last line of `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`).

Two commands do all the set-up on a fresh machine:

```
make typ     # the whole converter at tt, 27 C, 1.8 V: prints the 16 ramp codes
make test    # builds from source, runs the Tcl tests and signoff run, prints signoff/pending
```

`make corners` repeats the ramp at every corner and runs the mismatch samples of the offset bench.

A whole-converter run of ngspice holds about 2.5 GB. On 2 cores (`taskset -c 0,1`) a whole `.ci/run` on a clean clone took 43 and 55 minutes in two runs, and `doc/cpu_time.rst` gives the CPU time of every bench.

## Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | The design-review findings, their fixes and the run that covers each |
| `doc/design_notes.rst` | Each design failure met so far, with its cause and fix, and what is still open |
| `doc/cpu_time.rst` | CPU time of every bench at tt |
| `signoff/pending` | Every row and part of the specification that is not met or not built yet |

## Blocks

| Block | Kind | Ports |
|---|---|---|
| bias_core | xschem | VDD VSS VBN VBP VCN |
| vtc_clock | xschem | VDD VSS CLK PRE_B SMP DIS |
| vtc_half | xschem | VDD VSS VIN PRE_B SMP DIS VBN VCN OUT |
| delay_cell | xschem | VDD VSS IN OUT TAP VBN VBP |
| line_bias | xschem | VDD VSS VBN_IN TUNE VBN VBP |
| phase_det | xschem | VDD VSS D CLK Q QB |
| vtc | SPICE | VDD VSS VINP VINN CLK VBN VCN START STOP |
| vernier | SPICE | VDD VSS START STOP VBN TUNE_S TUNE_F T0 ... T62 |
| lanetimeadc | SPICE | VDD VSS VINP VINN CLK TUNE_S TUNE_F T0 ... T62 |
| encoder | SystemVerilog | clk rst_n therm[62:0] code[5:0] |

Hold TUNE_S at 0 V and TUNE_F at 1.6 V, each through 10 kOhm. These settings switch the third master unit of each line bias out and in, so the slow and fast line references carry exactly 2 and 3 times the master current. The trim is one-sided at these settings.

## References

The architecture follows "A 1 GS/s 6-bit Time-Based Analog-to-Digital Converter (T-ADC) for Front-End Receivers" (Hassan et al., 2017): the current-starved VTC linearized by source degeneration under a cascode (Section II.A), the Vernier delay line with sense-amplifier flip-flops (Section II.B) and the mux-based encoder. The converter terms follow "Analog-to-Digital Converters" (E. B. Loewenstein, chapter 25 of Electrical Measurement, Signal Processing, and Displays), section ADC Specifications.
