# lanetimeadc

lanetimeadc is a 6-bit, 25 MS/s time-based ADC for the receive channels of a wearable ultrasound patch, designed at transistor level on SKY130. Each input side is bottom-plate sampled on its own MIM capacitor, whose top plate is then discharged by a degenerated, cascoded current source until an inverter trips. The two trip edges (START from VINP, STOP from VINN) are spaced in proportion to the differential input, and a 63-stage Vernier delay line with one StrongARM phase detector per stage turns that spacing into a thermometer code. A mux-based encoder in SystemVerilog registers the 6-bit code on the next falling clock edge.

The full scale is 320 mVpp differential at 1.8 V around a 0.5 V input common mode, and it grows in proportion to VDD. The supply range is 1.62 V to 1.98 V and the temperature range is -40 C to 105 C.

The slow and fast delay cells are one cell with one starving current, and they differ only in the number of MIM units on the starved node (two against one). A Vernier step is therefore one MIM unit of charge over the starving current, and the VTC gain is ten MIM units over the discharge current. Both currents come from one beta multiplier, so the code gain tracks process, supply and temperature.

```
VINP --1k--+                                    +--> START --> 5 fast cells -----------------> slow line (63 two-unit cells) --TAP--> D
           |  vtc_half (P) -- trip inverter ----+                                                                    63 x phase_det --> T[62:0] --> encoder --> CODE[5:0]
VINN --1k--+  vtc_half (N) -- trip inverter ----+--> STOP  --> 4 nine-unit cells, 1 two-unit --> fast line (63 one-unit cells) --TAP--> CLK
CLK -----> vtc_clock (sampling phases)                                                                              CLK --> encoder register
CLK, line ends --> line_reset --> ARM (precharges every cell once both lines have fired and CLK is high)
bias_core (beta multiplier, start-up) --> VTC discharge sources, line_bias (slow, TUNE_S), line_bias (fast, TUNE_F)
```

## Results

Every figure below comes from ngspice on the schematics of the blocks, from the `signoff run signoff/lanetimeadc.toml` of a clean-clone `.ci/run` on the current sources. No block is drawn yet, so nothing is extracted, and the real-number model is not built yet. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 105 C, low R and C). `signoff run` ends in `SIGNOFF OPEN`, because the model and the encoder's bench and flow are still open (`signoff/pending`), so the design is not signed off.

Ramp codes of the whole converter (`convert`, schematic), 16 samples from -208 mV to +208 mV differential (130% of the full scale):

```
tt       0 0 0 4 10 16 22 28 34 40 46 51 57 63 63 63
ss_cold  0 0 0 0 5 11 18 25 31 37 43 49 55 60 63 63
ff_hot   0 1 7 11 16 21 26 31 36 41 46 50 56 60 63 63
```

| Parameter | Limit | Min | Typ (tt) | Max | Run | Source |
|---|---|---|---|---|---|---|
| Ramp errors (reversals, a missing 0 or 63, a decision later than 30 ns) | 0 | 0 | 0 | 0 | convert | schematic |
| Latest detector decision after the sampling edge | 30 ns | 9.78 ns (ff_hot) | 15.56 ns | 27.33 ns (ss_cold) | convert | schematic |
| Supply power at 25 MS/s | 1.2 mW at tt | 0.893 mW (ss_cold) | 1.165 mW | 1.836 mW (ff_hot) | convert | schematic |
| Full scale times 1.8 V/VDD | 288 to 352 mVpp | 305.1 mVpp (tt) | 305.1 mVpp | 337.2 mVpp (ss_cold) | fullscale | schematic |
| DNL | 0.8 LSB | 0.020 LSB (ss_cold) | 0.043 LSB | 0.136 LSB (ff_hot) | linearity | schematic blocks |
| DNL, worst of 10 mismatch samples at tt | 0.8 LSB | | 0.750 LSB | | linearity | schematic blocks |
| Missing codes, corners and 10 mismatch samples | 0 | 0 | 0 | 0 | linearity | schematic blocks |
| INL | | 0.13 LSB (ss_cold) | 0.33 LSB | 0.92 LSB (ff_hot) | linearity | schematic blocks |
| VTC deviation from its best-fit line | 1% of range | 0.013% (ss_cold) | 0.15% | 0.70% (ff_hot) | vtc | schematic; the limit applies to the extracted VTC core, not drawn yet |
| Input-referred offset sigma, 20 samples | 6 mV at tt | | 5.98 mV | | offset | schematic; the limit applies to the extracted VTC core |
| Bias error 2 us after VDD crosses 1.62 V | 1% | 0% | 0% | 0.0006% (ff_hot) | startup | schematic |
| VTC gain | | 5.10 ps/mV (ff_hot) | 10.28 ps/mV | 18.97 ps/mV (ss_cold) | fullscale | schematic |
| Vernier step | | 29.4 ps (ff_hot) | 49.1 ps | 90.0 ps (ss_cold) | fullscale | schematic |
| Slow and fast cell delays | | 106 and 77 ps (ff_hot) | 160 and 111 ps | 276 and 186 ps (ss_cold) | fullscale | schematic |
| Zero-input code (32 ideal) | | 31.0 (ss_cold) | 31.6 | 33.5 (ff_hot) | fullscale | schematic |
| SNDR, 5.902 MHz at -1 dBFS | 31 dB | | not built | | model | model |
| Model full scale against the transistors | 3% | | not built | | model | model |
| Encoder testbench, reset test, slack and routing | | | not built | | encoder_sim, encoder_flow | |

The stretch row for DNL under mismatch (0.5 LSB) is missed: 5 of the 10 samples read more than 0.5 LSB. The planted start-up fault (`tests/faults/startup_open.patch`) reads a settle error of 100% at every corner, so `bias_startup` fails under it as it must.

`convert` runs ngspice's KLU solver with device bypass to stay inside the CI budget; a run without bypass gives codes within one code and a latest decision within 0.15 ns at every corner (`doc/cpu_time.rst`). `fullscale` and `linearity` read picoseconds from block runs without bypass, with a 20 ps step argument on the lines; a run with a five times smaller step reads the full scale 1.4% higher at tt (309.2 against 305.1 mVpp).

At the crossings of the specification's ranges (`doc/crossings.rst`) the full scale misses its limits (263 to 516 mVpp), because the step of the delay cells follows the supply more than the VTC gain does. The three sign-off corners meet the row, but the cells still need a fix there (`signoff/pending`, `crossings`).

## Testbenches

| Bench | Purpose | Runs in CI | CPU a run |
|---|---|---|---|
| convert | Whole converter on the 16-sample ramp, encoder in Icarus through d_cosim: errors, codes, latest decision, power, narrowest pulse at the last taps | tt, ss_cold, ff_hot | about 12 min |
| fullscale | VTC curve and one launch of the lines: full scale over VDD, both cell delays, zero-input code | tt, ss_cold, ff_hot | about 2.5 min |
| linearity | VTC curve, one launch of the lines and the 63 detector thresholds by bisection, combined into code edges: DNL, INL, missing codes | three corners and 10 mismatch samples | about 4 min |
| vtc | VTC at 17 inputs: deviation from a line, gain, ramp time | tt, ss_cold, ff_hot | 0.5 min |
| offset | VTC at zero input under mismatch | 20 samples at tt | 8 s |
| startup | Bias under its converter load through a 10 us supply ramp | tt, ss_cold, ff_hot, and the start-up fault | 4 s |
| detector | One detector through its tap buffers, lead swept to 0.01 ps from its threshold (design bench, outside CI) | | 1.5 min |
| cells | Seven fast and seven slow cells on one line bias against the VTC: cell delays, step, unstarved share, full scale at any corner or supply (design bench, outside CI) | | 0.4 min |

The design benches run through `signoff sim` on a copy of `signoff/lanetimeadc.toml` kept outside the repository, with a `[[bench]]` entry for the deck added.

`doc/cpu_time.rst` gives the measured times and peak memory.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its Icarus bridge (`ivlng`), xschem, Icarus Verilog, Tcl 8.6 with tcltest, and the sign-off command `signoff`, which the project needs and does not contain. `signoff run` ends with one verdict line, and only a last line of `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`).

Two commands do all the set-up on a fresh machine:

```
make typ     # the whole converter at tt, 27 C, 1.8 V: prints the 16 ramp codes
make test    # builds from source, runs the Tcl tests and signoff run, prints signoff/pending
```

`make corners` repeats the ramp at every corner and runs the mismatch samples of the offset and linearity benches, and `make sweeps` runs the 200-sample offset record. `make vernier` rewrites `spice/vernier.spice` from its generator.

A whole-converter run of ngspice holds about 2.5 GB, so `make test` runs one simulation a core and at most six at once. A whole `.ci/run` on a clean clone took 47 minutes on 2 cores (`taskset -c 0,1`) and 89 CPU minutes.

## Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | The design-review findings, their fixes and the run that covers each |
| `doc/design_notes.rst` | Each design failure met so far, with its cause and fix, and what is still open |
| `doc/cpu_time.rst` | CPU time and peak memory of every bench |
| `doc/sweeps.rst` | The longer records of `make sweeps`, such as the 200-sample offset run |
| `doc/crossings.rst` | The short benches at the crossings of the supply, temperature and R and C ranges |
| `signoff/pending` | Every row and part of the specification that is not met or not built yet |

## Blocks

| Block | Kind | Ports |
|---|---|---|
| bias_core | xschem | VDD VSS VBN VBP VCN |
| vtc_clock | xschem | VDD VSS CLK PRE_B SMP DIS |
| vtc_half | xschem | VDD VSS VIN PRE_B SMP DIS VBN VCN OUT |
| delay_cell, delay_cell_slow, delay_cell_mid | xschem | VDD VSS IN OUT TAP VBN ARM |
| line_bias | xschem | VDD VSS VBN_IN TUNE VBN |
| line_reset | xschem | VDD VSS CLK END_S END_F ARM |
| phase_det | xschem | VDD VSS D CLK Q QB |
| vtc | SPICE | VDD VSS VINP VINN CLK VBN VCN START STOP |
| vernier | SPICE, written by `scripts/vernier_netlist.tcl` | VDD VSS START STOP CLK VBN TUNE_S TUNE_F T0 ... T62 |
| lanetimeadc | SPICE | VDD VSS VINP VINN CLK TUNE_S TUNE_F T0 ... T62 |
| encoder | SystemVerilog | clk rst_n therm[62:0] code[5:0] |

Hold TUNE_S and TUNE_F at 0.9 V, each through 10 kOhm. Each pin steers a trim current against half the supply, so at 0.9 V each line runs at the middle of its range, and a later calibration can move either line about 15% either way. A higher TUNE speeds its line.

## References

The architecture follows "A 1 GS/s 6-bit Time-Based Analog-to-Digital Converter (T-ADC) for Front-End Receivers" (Hassan et al., 2017): the current-starved VTC linearized by source degeneration under a cascode (Section II.A), the Vernier delay line with sense-amplifier flip-flops (Section II.B) and the mux-based encoder. The converter terms follow "Analog-to-Digital Converters" (E. B. Loewenstein, chapter 25 of Electrical Measurement, Signal Processing, and Displays), section ADC Specifications.
