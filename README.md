# lanetimeadc

lanetimeadc is a 6-bit, 25 MS/s time-based ADC for the receive channels of a wearable ultrasound patch, designed at transistor level on SKY130. Each input side is bottom-plate sampled on its own MIM capacitor, whose top plate is then discharged by a degenerated, cascoded current source until an inverter trips. The two trip edges (START from VINP, STOP from VINN) are spaced in proportion to the differential input, and a 63-stage Vernier delay line with one StrongARM phase detector per stage turns that spacing into a thermometer code. A mux-based encoder in SystemVerilog registers the 6-bit code on the next falling clock edge.

The inputs sit around a 0.5 V common mode. The specification sets the full scale at 320 mVpp differential at 1.8 V and scales it with VDD; the converter reads 295.8 mVpp at tt (`fullscale`), but its cells do not scale it with VDD: the full scale narrows as VDD rises, so it misses the specification's range at the supply ends (the `fullscale_range` row and `doc/crossings.rst`). The supply range is 1.62 V to 1.98 V and the temperature range is -40 C to 105 C.

The slow and fast delay cells are one cell with one starving current, and they differ only in the number of MIM units on the starved node (two against one). A Vernier step is therefore one MIM unit of charge over the starving current, and the VTC gain is ten MIM units over the discharge current. Both currents come from one beta multiplier, so the code gain tracks process and temperature. Each cell's precharge PMOS is sized so that every starved node is back within 1 mV of VDD at the sampling edge even after the latest conversion at ss_cold (0.956 mV at worst, `fullscale`); slow and fast cells carry the same width, so that the charge it couples as ARM rises leaves the step alone, and the five lead cells of the START path carry as much precharge width as the mid-scale path, whose coupled charge they balance.

```
VINP --1k--+                                    +--> START --> 5 lead cells -----------------> slow line (63 two-unit cells) --TAP--> D
           |  vtc_half (P) -- trip inverter ----+                                                                    63 x phase_det --> T[62:0] --> encoder --> CODE[5:0]
VINN --1k--+  vtc_half (N) -- trip inverter ----+--> STOP  --> 4 nine-unit cells, 1 two-unit --> fast line (63 one-unit cells) --TAP--> CLK
CLK -----> vtc_clock (sampling phases)                                                                              CLK --> encoder register
CLK, line ends --> line_reset --> ARM (precharges every cell once both lines have fired and CLK is high)
bias_core (beta multiplier, start-up) --> VTC discharge sources, line_bias (slow, TUNE_S), line_bias (fast, TUNE_F)
```

The VTC core (`vtc_half`, `vtc_clock`) and `bias_core` are drawn in Magic, and every converter bench simulates their extracted netlists (capacitance only). The delay cells, line biases, line reset and detectors are still simulated from their schematics.

![vtc_half layout](doc/figures/vtc_half.png)

`vtc_half` (46.2 x 57.2 um): the ten C_S units in a common-centroid block inside a ring of dummy units, the discharge source's 16 fingers along the right edge beside its degeneration resistors, so that the two mirrored half-cells put their sources side by side. `vtc_clock` and `bias_core` are in `doc/figures/`. `make pictures` writes these pictures from the drawn cells (`scripts/layout_png.py`).

## Results

The datasheet (`doc/datasheet.rst`) gives the pins, operating conditions, timing and these results by corner, with the VTC curve, DNL and INL, the model's spectrum and the full scale against corner. Every figure below comes from the `signoff run` of a clean-clone `.ci/run` on the current sources, unless its run says otherwise. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 105 C, low R and C). "Extracted" means that the VTC core and bias_core are extracted and the rest of the converter is simulated from schematics. `signoff run` ends in `SIGNOFF OPEN` for `lanetimeadc`, because `fullscale_range` misses at the supply and temperature extremes and stands in `signoff/pending`, and in `SIGNOFF PASS` for `bias_core`, `vtc_clock` and `vtc_half`; only `SIGNOFF PASS` is signed off. The project's own open items (the crossings, the operating point at one crossing, the line reference sigma, the mid-scale spread, the linearity CPU time, the CI time and an independent model reference) stay in `signoff/pending` too. The 60-sample DNL comes from `make sweeps` on the same sources, and the 200-sample offset from `make sweeps` on the same VTC core before the tap buffer was resized (`doc/sweeps.rst`); the 20-sample offset row of CI reads 5.05 mV before and after.

Ramp codes of the whole converter (`convert`, extracted), 16 samples from -208 mV to +208 mV differential (130% of the full scale):

```
tt       0 0 0 4 10 16 22 28 34 41 46 52 58 63 63 63
ss_cold  0 0 0 4 10 16 22 28 34 40 46 52 58 63 63 63
ff_hot   0 2 7 12 16 21 26 31 36 41 46 50 55 60 63 63
```

| Parameter | Limit | Min | Typ (tt) | Max | Run | Source |
|---|---|---|---|---|---|---|
| Ramp errors (reversals, a missing 0 or 63, a decision later than 30 ns) | 0 | 0 | 0 | 0 | convert | extracted |
| Latest detector decision after the sampling edge | 30 ns | 9.60 ns (ff_hot) | 15.69 ns | 29.14 ns (ss_cold) | convert | extracted |
| Zero-input code read off the ramp (32 ideal) | 29 to 35 | 31.50 (ss_cold) | 31.60 | 33.92 (ff_hot) | convert | extracted |
| Converter power at 25 MS/s, macro and encoder (0.01089 mW), on the 16-sample ramp | 1.2 mW at tt | | 1.1946 mW | | convert | extracted; encoder's cells on transistors |
| Macro supply power at 25 MS/s | | 0.912 mW (ss_cold) | 1.184 mW | 1.839 mW (ff_hot) | convert | extracted |
| Full scale times 1.8 V/VDD | 288 to 352 mVpp | 296.4 mVpp (tt) | 296.4 mVpp | 334.5 mVpp (ff_hot) | fullscale | extracted |
| VTC deviation from its best-fit line | 1% of range | 0.00605% (ss_cold) | 0.0557% | 0.410% (ff_hot) | vtc | extracted, as the specification judges it |
| Full scale times 1.8 V/VDD at 1.62 and 1.98 V by -40 and 105 C of each corner | 288 to 352 mVpp | 256.3 mVpp (ss, -40 C, 1.98 V) | | 589.7 mVpp (ff, 105 C, 1.62 V) | fullscale | extracted; misses at 8 of 12 points (`doc/crossings.rst`) |
| VTC deviation at 1.62 and 1.98 V by -40 and 105 C of each corner | 1% of range | 0.00605% (ss, -40 C, 1.62 V) | | 0.850% (ff, 105 C, 1.62 V) | vtc | extracted |
| Input-referred offset sigma of the VTC alone, 20 samples | 6 mV at tt | | 5.05 mV | | offset | extracted, as the specification judges it |
| Input-referred offset sigma of the VTC alone, 200 samples | | | 5.13 mV | | offset, `make sweeps` | extracted |
| DNL | 0.8 LSB | 0.043 LSB (ss_cold) | 0.072 LSB | 0.127 LSB (ff_hot) | linearity | extracted core, schematic lines |
| DNL, worst of 10 mismatch samples at tt | 0.8 LSB | 0.277 LSB | | 0.470 LSB | linearity | extracted core, schematic lines |
| DNL, worst of 60 mismatch samples at tt | 0.8 LSB | 0.230 LSB | | 0.513 LSB | linearity, `make sweeps` | extracted core, schematic lines |
| Missing codes, corners and 10 mismatch samples | 0 | 0 | 0 | 0 | linearity | extracted core, schematic lines |
| INL | | 0.15 LSB (ss_cold) | 0.39 LSB | 0.73 LSB (ff_hot) | linearity | extracted core, schematic lines |
| SNDR, 5.902 MHz at -1 dBFS, 4096 samples | 31 dB | 34.44 dB (ff_hot) | 35.34 dB | 35.86 dB (ss_cold) | model | model fitted to block runs |
| Model full scale against the transistors' | 3% at tt | | 0.04% | | model | model against block runs |
| Input-referred noise, estimate from .noise | | 0.66 mV rms (ss_cold) | 0.76 mV rms | 0.97 mV rms (ff_hot) | model | extracted core, .noise estimate |
| Bias error 2 us after VDD crosses 1.62 V | 1% | 0% | 0% | 0.0011% (ff_hot) | startup | extracted |
| VTC gain | | 5.05 ps/mV (ff_hot) | 10.56 ps/mV | 19.74 ps/mV (ss_cold) | fullscale | extracted |
| Zero-input ramp (CLK fall to START at zero input) | | 2.76 ns (ff_hot) | 5.57 ns | 11.51 ns (ss_cold) | vtc | extracted |
| Vernier step | | 29.0 ps (ff_hot) | 48.9 ps | 92.0 ps (ss_cold) | fullscale | schematic lines |
| Slow and fast cell delays | | 105 and 76 ps (ff_hot) | 156 and 108 ps | 275 and 183 ps (ss_cold) | fullscale | schematic lines |
| Zero-input code (32 ideal) | | 31.03 (ss_cold) | 31.94 | 34.01 (ff_hot) | fullscale | extracted core, schematic lines |
| Precharge time left before the next sampling edge, after the ramp's most negative input | | 2.65 ns (ss_cold) | 18.88 ns | 19.46 ns (ff_hot) | fullscale | schematic lines |
| Largest distance of a starved node from VDD at that sampling edge, corners and 1.62 and 1.98 V by -40 and 105 C of each | 1 mV (project) | 0.001 mV (tt, -40 C, 1.62 V) | 0.021 mV | 0.953 mV (ss_cold) | fullscale | schematic lines |
| Encoder setup and hold slack, slow corner (ss, -40 C, 1.60 V), 5% derate | 0 ns | | 1.68 and 0.62 ns | | encoder_flow | routed, extracted |
| Encoder setup and hold slack, fast corner (ff, -40 C, 1.95 V), 5% derate | 0 ns | | 7.84 and 0.19 ns | | encoder_flow | routed, extracted |
| Encoder route violations, cell area, vectorless power at 25 MHz (inputs toggling at a tenth of the clock rate, not the converter's activity) | 0 | | 0, 1660 um2, 0.035 mW | | encoder_flow | routed; Liberty at tt |
| Encoder testbench failures and unknown outputs after reset | 0 | | 0 and 0 | | encoder_sim | RTL in Icarus |
| Area: vtc_half, vtc_clock, bias_core | | | 2643.1, 116.9 and 2761.0 um2 | | `signoff/vtc_half.toml` and the others | drawn |

The block runs of `fullscale`, `linearity` and `model` launch the lines twice on the 25 MHz clock and read the second launch, which follows a conversion of the ramp's most negative input, the conversion that leaves the least time to precharge. At ss_cold that time is 2.65 ns, and every starved node is then within 0.953 mV of VDD (`doc/design_notes.rst`, precharge sized to each cell).

The offset rows are the VTC's alone, because the offset bench times START against STOP. The mid-scale delay, the line biases and the detectors add offset of their own, so the converter's offset sigma is larger; no run of this project has measured it.

The stretch rows read 0.470 LSB for DNL under mismatch (below 0.5 LSB, met) and 35.34 dB for SNDR at tt (above 34 dB, met). The planted faults in CI: `startup_open` (the start-up injector's drain cut in the schematic and in the drawing script) fails `bias_startup`, `encoder_bit2_tap` (one tap of the encoder's tree one place low) fails `encoder_bench`, and `top_strap_left_off` (one C_S unit's top-plate strap left out of `layout/vtc_half.tcl`) fails LVS in `signoff/vtc_half.toml`. The model fault `model_mid_source_wide` (a mid-scale source drawn 16 um wide instead of 12 um) fails `sndr`.

`convert` runs ngspice's KLU solver with device bypass to stay inside the CI budget. On the sources before the tap buffer was resized, a run without bypass gave codes within one code and a latest decision within 0.07 ns at every corner (`doc/cpu_time.rst`). `fullscale`, `linearity` and `model` read picoseconds from block runs without bypass, with a 20 ps step argument on the lines and 25 ps on the VTC. Runs of three mismatch samples at tt with a four times smaller step on the lines and a five times smaller one on the VTC read the step 1.1 to 1.4% larger and moved each sample's largest DNL by up to 0.1 LSB (`doc/sweeps.rst`, step sizes), so these steps are not converged; this is open in `signoff/pending`.

`model_agreement` compares the model's full scale with a transistor full scale taken from the same block runs, so it checks how the model is built rather than the blocks themselves (`signoff/pending`, `model_reference`). The noise figure is an estimate from a `.noise` run of one half-cell (discharge current noise over the ramp, and kT/C of the top-plate reset and the bottom-plate sample), without line jitter or detector noise.

At the crossings of the specification's ranges (`doc/crossings.rst`) the full scale misses its limits, because the step of the delay cells follows the supply more than the VTC gain does. Two recorded attempts found the causes in the cells (`doc/design_notes.rst`, full scale against supply), and they stay open in `signoff/pending`.

## Testbenches

| Bench | Purpose | Runs in CI | CPU a run |
|---|---|---|---|
| convert | Whole converter on the 16-sample ramp, the encoder's standard cells in Icarus through d_cosim for the codes and, at tt, the same cells on transistors from their own supply for the power: errors, codes, latest decision, macro power and, at tt, the converter's power with the encoder, zero-input code read off the ramp, narrowest pulse at the last taps | tt, ss_cold, ff_hot | about 13 min at tt, 10 to 12 min elsewhere |
| fullscale | VTC curve and two launches of the lines at 25 MHz, the measured one after a conversion of the ramp's most negative input: full scale over VDD, both cell delays, zero-input code, precharge time left, every starved node's distance from VDD at the sampling edge | tt, ss_cold, ff_hot, and 1.62 and 1.98 V by -40 and 105 C of each | 1.5 to 2.3 min (the VTC run is shared with `vtc`) |
| linearity | VTC curve, the same two launches of the lines and the 63 detector thresholds by bisection, combined into code edges: DNL, INL, missing codes | three corners and 10 mismatch samples | about 3.5 min a mismatch sample, about 1.2 min at a corner, where the VTC and line runs are shared |
| model | The same block runs and a `.noise` run of one half-cell, fitted into the real-number model, which converts a coherent 5.902 MHz tone at -1 dBFS (4096 samples): SNDR, the tone's code range, noise estimate, and at tt the model's full scale against the transistors' | tt, ss_cold, ff_hot, and the model fault | about 1 s, reading the block runs of `linearity`; about 4 min for the fault, which shares nothing |
| vtc | VTC at 17 inputs: deviation from a line, gain, ramp time | tt, ss_cold, ff_hot, and 1.62 and 1.98 V by -40 and 105 C of each | 0.4 min |
| offset | VTC at zero input under mismatch | 20 samples at tt | 8 s |
| startup | Bias under its converter load through a 10 us supply ramp | tt, ss_cold, ff_hot, and the start-up fault | 4 s |
| encoder_sim | Self-checking encoder testbench in Icarus: all 64 codes, the bubbles the tree absorbs, reset with no unknown output | once, and the logic fault | 1 s |
| encoder_flow | Stock ORFS flow on the encoder (sky130hd), timed at slow and fast Liberty with a 5% derate: setup and hold slack, route violations, area, power | once | 2 min |
| half, clock, bias | One row on each drawn block alone, in `signoff/vtc_half.toml`, `vtc_clock.toml` and `bias_core.toml`, beside DRC, LVS and extraction | tt, ss_cold, ff_hot | 12 s, 4 s, 1 s |
| detector | One detector through its tap buffers, lead swept to 0.01 ps from its threshold (design bench, outside CI) | | 1.5 min |
| cells | Seven fast and seven slow cells on one line bias against the VTC: cell delays, step, unstarved share, full scale, the precharge and internal-node charge of a discharge, at any corner or supply (design bench, outside CI) | | 0.4 min |

The design benches run through `signoff sim` on a copy of `signoff/lanetimeadc.toml` kept outside the repository, with a `[[bench]]` entry for the deck added.

`doc/cpu_time.rst` gives the measured times and peak memory.

## Getting started

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with its Icarus bridge (`ivlng`), xschem, Magic, netgen, KLayout with its Python module (`$PYTHON_EXE`), Icarus Verilog, Yosys with its slang front end, OpenROAD with the ORFS flow under `$FLOW_HOME`, Tcl 8.6 with tcltest, and the sign-off command `signoff`, which the project needs and does not contain. `signoff run` ends with one verdict line, and only a last line of `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`).

Two commands do all the set-up on a fresh machine:

```
make typ     # the whole converter at tt, 27 C, 1.8 V: prints the 16 ramp codes
make test    # builds from source, runs the Tcl tests and signoff run, prints signoff/pending
```

`make layout` draws the three blocks with Magic and writes their pictures, `make model` fits the model at tt and prints its spectrum figures, and `make encoder` runs the encoder's flow and prints its slack, routing, area and power. `make corners` repeats the ramp at every corner and runs the mismatch samples of the offset and linearity benches, and `make sweeps` runs the DNL over 60 mismatch samples at tt (`sweeps/lanetimeadc.sweeps.toml`, a `signoff run` of its one row), the 200-sample offset record and the model on the 10 linearity mismatch sets (`doc/sweeps.rst`). `make vernier` rewrites `spice/vernier.spice` from its generator.

`make plots` draws the datasheet plots (`doc/figures/vtc.png`, `linearity.png`, `spectrum.png` and `fullscale.png`) from a finished `signoff run`. `scripts/plot_data.tcl` reads the run folder and writes the data into `build/plots`, and the gnuplot scripts in `scripts/plots/` draw it. Each plot names its run and netlist. The committed plots come from the clean-clone run at commit 7d778b0 (`make plots PLOT_RUN=/path/to/clone/build/signoff/lanetimeadc/spec`). Without `PLOT_RUN` the plots are made from this tree's own `build/signoff/lanetimeadc/spec`.

A whole-converter run of ngspice holds 2.5 to 2.9 GB, so `make test` runs one simulation a core and at most six at once (at most 17.4 GB). A whole `.ci/run` on a clean clone at commit e1fa429, beside the locked files so that the lock check ran, took 61 min 12 s on 2 cores (`taskset -c 0,1`, with design runs pinned to the other cores) and 113.3 CPU minutes, printed 294 passed, 0 failed, and ended in `SIGNOFF OPEN` for `lanetimeadc` (only `fullscale_range` open) and `SIGNOFF PASS` for the other three configurations, with every planted fault caught (`doc/cpu_time.rst`). That is within the 140 CPU minutes and the 80 minutes on 2 cores that the project allows itself and over the 110 CPU minutes it aims at; an earlier run of other sources took 147.8 CPU minutes on a slow spell of the machine (`signoff/pending`, `ci_cpu`).

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | Pins, operating conditions, timing of a conversion, results by corner with their sources, area and the main curves |
| `doc/design_review.rst` | The design-review findings, their fixes and the run that covers each |
| `doc/design_notes.rst` | Each design failure met so far, with its cause and fix, and what is still open |
| `doc/cpu_time.rst` | CPU time and peak memory of every bench |
| `doc/sweeps.rst` | The longer records of `make sweeps`: the DNL over 60 mismatch samples, the 200-sample offset run and the model on the mismatch sets |
| `doc/crossings.rst` | The short benches at the crossings of the supply, temperature and R and C ranges |
| `signoff/pending` | Every row and part of the specification that is not met or not built yet |

## Blocks

| Block | Kind | Ports |
|---|---|---|
| bias_core | xschem, drawn (`layout/bias_core.tcl`) | VDD VSS VBN VBP VCN |
| vtc_clock | xschem, drawn (`layout/vtc_clock.tcl`) | VDD VSS CLK PRE_B SMP DIS |
| vtc_half | xschem, drawn (`layout/vtc_half.tcl`) | VDD VSS VIN PRE_B SMP DIS VBN VCN OUT |
| delay_cell, delay_cell_slow, delay_cell_mid, delay_cell_lead | xschem | VDD VSS IN OUT TAP VBN ARM |
| line_bias | xschem | VDD VSS VBN_IN TUNE VBN |
| line_reset | xschem | VDD VSS CLK END_S END_F ARM |
| phase_det | xschem | VDD VSS D CLK Q QB |
| vtc | SPICE | VDD VSS VINP VINN CLK VBN VCN START STOP |
| vernier | SPICE, written by `scripts/vernier_netlist.tcl` | VDD VSS START STOP CLK VBN TUNE_S TUNE_F T0 ... T62 |
| lanetimeadc | SPICE | VDD VSS VINP VINN CLK TUNE_S TUNE_F T0 ... T62 |
| encoder | SystemVerilog, flow in `flow/encoder/` | clk rst_n therm[62:0] code[5:0] |
| lanetimeadc_model | SystemVerilog real-number model (`model/`) | vinp vinn clk rst_n code[5:0] |

Hold TUNE_S and TUNE_F at 0.9 V, each through 10 kOhm. Each pin steers a trim current against half the supply, so at 0.9 V each line runs at the middle of its range. A higher TUNE speeds its line, but over the whole pin range each line moves by only a few percent.

The encoder's flow assumes that rst_n is released from the rising clock edge (2 ns input delay). Released at the sampling edge instead, its removal check would fail, so the logic that drives rst_n must keep to the rising edge.

## References

The architecture follows "A 1 GS/s 6-bit Time-Based Analog-to-Digital Converter (T-ADC) for Front-End Receivers" (Hassan et al., 2017): the current-starved VTC linearized by source degeneration under a cascode (Section II.A), the Vernier delay line with sense-amplifier flip-flops (Section II.B) and the mux-based encoder. The converter terms follow "Analog-to-Digital Converters" (E. B. Loewenstein, chapter 25 of Electrical Measurement, Signal Processing, and Displays), section ADC Specifications.
