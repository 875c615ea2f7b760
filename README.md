# bode-quadrature-adc

A second-order continuous-time quadrature bandpass sigma-delta modulator for a low-IF GSM/EDGE
receiver in SKY130. It converts a complex IF signal (I + jQ) into two 1-bit streams at 13 MHz, with
its noise-transfer zeros split about the 100 kHz IF (at IF ± 58 kHz) and a complex signal band from
0 to +200 kHz (OSR 65). The loop filter is a chain of two complex RC integrators with weighted
capacitive feedforward summation (CICFF): the first integrator's output is summed into the second
integrator's virtual ground by a capacitor Ck1, and compensation resistors R_S1 from the other path
move the zeros of that summation from DC to the IF. A T network per path feeds the second
integrator's output back into the first to split the NTF zeros. The comparators decide on the
rising clock edge and the DAC is retimed on the falling edge, half a period later. Every block is
designed at transistor level from the PDK's 1.8 V devices, res_high_po resistors and cap_mim_m3_1
capacitors, and a SystemVerilog test mode measures the IF of the first integrator on the tester.

The loop follows Kim, Joeres, Wunderlich and Heinen, "A 2.7 mW, 90.3 dB DR Continuous-Time Quadrature
Bandpass Sigma-Delta Modulator for GSM/EDGE Low-IF Receiver in 0.25 um CMOS", IEEE Journal of
Solid-State Circuits, 2009, Section II.

## Block diagram

```
 vin_i ──R_in──┐                        ┌──R2, Ck1──┐
               ├─[integrator1 I]──y1_i──┤           ├─[integrator2 I]──y2_i──[quantizer I]──┬── dout_i
 dac_i ──R_dac─┘  ↕ R_C1  ↑ T network   │  ↕ R_S1   │     ↕ R_C2, Cd ← dac_i              │
                          └──────────── y2_i ───────┘                                     │
 vin_q ──R_in──┐                        │           │                                     │
               ├─[integrator1 Q]──y1_q──┤           ├─[integrator2 Q]──y2_q──[quantizer Q]──┼── dout_q
 dac_q ──R_dac─┘                        └──R2, Ck1──┘                                     │
     ↑                                                                                    │
 [feedback_dac I, Q] ←── d, d_b: decision retimed on the falling edge, or the test bit ───┘

 [bias]: 4 × 20 µA and VCM      [clock]: clk, clk_b      [test_mode]: SystemVerilog, via d_cosim
```

| cell | contents |
|---|---|
| `ota` | folded-cascode OTA (nfet_01v8_lvt input pair) with a differential-difference CMFB as its own subcircuit |
| `integrator1` | two OTAs, C1, R_in, R_dac and R_C1 of both paths, the split-zero T networks with a switch that opens them while the second integrator is in reset, a compensation MIM at each output, reset switches across C1 |
| `integrator2` | two OTAs, C2, Ck1, Cd, R2, R_C2 and R_S1 of both paths, a resistive reset (R_T = R2 and a switch) across C2 |
| `quantizer` | StrongARM comparator on the rising edge of clk, NAND SR latch, retiming flip-flop and test-bit flip-flop on the falling edge, test mux after them, DAC drivers |
| `feedback_dac` | transmission gates that switch each R_dac end between vrefp and vrefn (NRZ) |
| `clock` | input buffer that gives clk and clk_b with matched edges |
| `bias` | beta-multiplier reference on res_high_po with start-up, four cascoded outputs, VCM divider |
| `logic_buffer` | drivers from the test logic to the integrators' reset switches |
| `modulator` | top level, wiring only |

Element values come from the loop script (`make loop`), which maps the NTF to the continuous-time
coefficients at the nominal delay of 0.513 Ts and scales them for the integrators' swing:

| coefficient | value | element (nominal) |
|---|---|---|
| a1·Ts | 0.235 | R_in = R_dac = 461 kΩ (450.6 kΩ in the kit's typical model), C1 = 0.71 pF |
| a2·Ts | 0.228 | R2 = 675 kΩ, C2 = 0.5 pF |
| k1 | 0.752 | Ck1 = 376 fF |
| kd | 0.086 | Cd = 43 fF |
| g·Ts | 0.00345 | T network: 2 × 1 MΩ per side, 68 kΩ between the p and n midpoints (31.4 MΩ) |
| ωc | 2π·100 kHz | R_C1 = 2.24 MΩ, R_C2 = 3.18 MΩ, R_S1 = 4.24 MΩ |

## Results

The first integrator is simulated from the extracted netlist of its layout (capacitance only), and
every other block from its transistor schematic with estimated junction and wire loads. The model
rows come from the loop model with each corner's block parameters, which the model bench fits to
simulations of those same netlists. The figures are from `signoff run` in the clean-clone CI run
of commit d62ee42 on 2026-12-21 (`.ci/run` with an empty HOME). Its cells and layout are those of
this commit, and its benches differ from this commit's only in how their code is arranged. Both
configurations ended in SIGNOFF PASS.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| integrator1_dc_gain | ≥ 55 dB | 58.30 | 59.59 | 57.75 | 58.12 | 56.39 | integrator1_gain (integrator1.toml) |
| ota_ugf | ≥ 20 MHz | 107.3 | 77.2 | 82.9 | 141.5 | 146.7 | ota_gain |
| ota_dc_gain | ≥ 55 dB | 58.05 | 56.87 | 57.66 | 58.16 | 58.76 | ota_gain |
| ota_pm_differential | ≥ 50° | 80.1 | 79.7 | 81.3 | 79.3 | 80.8 | ota_loops (schematic copy) |
| ota_pm_common_mode | ≥ 50° | 88.6 | 90.5 | 91.8 | 86.2 | 87.2 | ota_loops (schematic copy) |
| bias_startup | ≤ 10 µs | 0 | 0.13 | 0 | 0 | 0 | bias_startup |
| excess_loop_delay_late | ≤ 0.52 Ts | 0.507 | 0.511 | 0.509 | 0.505 | 0.504 | quantizer |
| excess_loop_delay_early | ≥ 0.50 Ts | 0.506 | 0.510 | 0.508 | 0.505 | 0.504 | quantizer |
| quantizer_hold | 0 edges | 0 | 0 | 0 | 0 | 0 | quantizer |
| quantizer_decisions | all right | yes | yes | yes | yes | yes | quantizer |
| test_mode_if_error | ≤ 4 % | 0.71 | 0.49 | 0.43 | 0.02 | 0.49 | test_mode |
| test_mode_sign | 0 wrong | 0 | 0 | 0 | 0 | 0 | test_mode |
| modulator_sndr_typical | ≥ 60 dB | 73.5 | | | | | modulator |
| modulator_stable | ≥ 50 dB | 73.5 | 66.4 | 67.3 | 67.7 | 74.8 | modulator |
| modulator_tone_side | ≥ 40 dB | 53.2 | 49.1 | 48.4 | 47.7 | 52.5 | modulator |
| dac_edge_spread | ≤ 10 ps | 1.12 | 1.02 | 1.08 | 1.54 | 0.49 | modulator |
| swing_first_integrator | ≤ 0.7 V | 0.33 | 0.26 | 0.25 | 0.55 | 0.46 | modulator |
| swing_second_integrator | ≤ 0.8 V | 0.36 | 0.32 | 0.31 | 0.59 | 0.51 | modulator |
| power | ≤ 6.5 mW | 3.61 | | | | | modulator |
| model_agreement | ≤ 3 dB | 0.19 | 0.02 | 0.35 | 0.13 | 0.06 | modulator (model against extracted) |
| sndr_peak | ≥ 64 dB | 73.42 | 71.21 | 69.15 | 68.12 | 71.59 | model |
| dynamic_range (stretch) | ≥ 72 dB | 77.23 | 76.77 | 72.09 | 75.16 | 73.07 | model |
| image_rejection | ≥ 40 dB | 50.4 (worst of 30 mismatch samples, 68.2 best) | | | | | model_mismatch (model with the extracted integrator's I/Q errors) |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | | | | logic_bench (Icarus) |
| flow_setup_slow, flow_hold_slow | ≥ 0 ns | 32.00, 0.559 | | | | | logic_flow (OpenROAD) |
| flow_setup_fast, flow_hold_fast | ≥ 0 ns | 34.29, 0.156 | | | | | logic_flow (OpenROAD) |
| flow_routed | 0 violations | 0 | | | | | logic_flow (OpenROAD) |

ota_loops opens the amplifier's loops in a hand copy of the first integrator's schematic network,
because the extracted block has no point where they can be opened; this is listed in
`signoff/pending`. The resonance of the drawn integrator1 in the test-mode bench is 94.2 kHz at tt
(125.0 kHz at ff_cold, 71.3 kHz at ss_hot), about 6 % below the schematic's because the extraction
adds metal4-to-metal3 overlap capacitance beside each C1 (see the design notes).

The test mode runs with ±6 mV of input offset at every corner, and at ss_cold and ss_hot also with
±20 mV of comparator offset against it. The modulator transient is 2600 cycles with a -6 dBFS
complex tone at 150 kHz, and its spectrum at tt, from the same CI run's bit streams, is in
`doc/modulator_spectrum_tt.png`. A 2080-sample figure of the transistor loop moves by up to 8 dB
(ss_hot) with nothing but the order of the netlist's elements, as the design notes record, so the
extraction is sorted and a given layout always gives the same figures.

The model's noise is an estimate from .noise: the first integrator's thermal noise in band is
−80.8 dBFS at tt and −78.9 dBFS at ss_hot, over the −82 dBFS allocation, and the peak SNDR still
meets its row at every corner (see the design notes). The model_agreement row compares the
shaped-noise SNR of the transistor record with the mean of 16 noiseless model runs over the same
tone and record. The planted fault `cd_polarity` (Cd wired to its own side) took sndr_peak to
53.9 to 58.9 dB in the same run.

The datasheet, `doc/datasheet.rst`, gives every row at every corner with its source and run, the
pins and their requirements, the test mode, the model's block parameters at each corner and the
main curves.

## Layout

The first integrator, which sets the matching of the I and Q paths, is drawn and every bench
simulates its extracted netlist (capacitance only). `layout/integrator1.tcl` draws it with Magic and
the kit's device generators, from the amplifier and switch cells in `layout/ota.tcl` and the
resistor and capacitor arrays in `layout/passives.tcl`, and `layout/extract.tcl` writes the netlist.

![integrator1 layout](doc/integrator1_layout.png)

| part | arrangement |
|---|---|
| amplifiers | the I and Q amplifiers side by side, mirrored about the block's axis; input pair, folding sources and cascodes interdigitated ABBA |
| capacitors | C1 of the four half-paths in a 4 × 4 common-centroid array of 9.2 µm units with a ring of dummies, the compensation capacitors in a second array of four units each |
| resistors | straight res_high_po segments of 224 to 250 µm joined in metal, each kind's I and Q resistors interleaved ab..ba with a dummy at both ends |
| routing | one metal3 track a net in a channel between the rows, a grounded track between every two nets, vss and vdd spines on both sides |

The block is 309.9 × 623.2 µm (0.193 mm²). The picture is drawn by `layout/plot.py` from the GDS of
`make layout`.

## Run time

The CI run above took 38.0 minutes of wall time (2279 s) on eight cores, with `signoff run -j 8`
and each bench running one ngspice process at a time. Each run of a bench took the following
minutes on a core of its own (wall time of its run folder):

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| modulator | 27.8 | 30.4 | 27.7 | 29.0 | 26.3 |
| test_mode | 8.7 | 25.8 | 25.5 | 7.1 | 7.1 |
| quantizer | 1.5 | 2.0 | 1.7 | 1.5 | 1.4 |
| model | 0.5 | 0.5 | 0.4 | 0.4 | 0.3 |
| model_mismatch | about 0.1 a sample, 30 samples | | | | |
| logic_flow | 4.0 (two threads) | | | | |
| ota_gain, ota_loops, bias_startup | under 0.1 each | | | | |

These add up to about 233 core-minutes (sum of the run folders' wall times; CPU time itself was
not recorded). The planted faults took 81 s after them, most of it the model bench at five corners
with the `cd_polarity` patch. signoff starts the runs in the order of the specification's rows,
so the five test-mode runs and three of the modulator runs take the eight cores first, and the ff
modulator runs start when the ff test-mode runs end, 7 minutes in. They end the run.

The CI run before it, of commit a4ee565, took 50.4 minutes on the same machine: its test-mode
transients had no KLU solver (12.8 to 43.0 minutes a run), its model bench took about a minute a
corner, and its modulator runs were 18 to 36 % slower than in the run above. The earlier runs of the same
modulator took 37.3 to 44.6 minutes, so the machine's own speed moves the total by several minutes.
In a 450-cycle cut of the modulator deck run alone on one thread outside signoff, the extracted
netlist took 229 s against 254 s for the schematic. `make check` runs the two configurations side
by side.

## Use

The project needs ngspice (45), Icarus Verilog, Magic, netgen and KLayout, the OpenROAD flow
scripts under `FLOW_HOME` with their OpenROAD and Yosys, GNU make, Python 3 with
the packages in `requirements.txt`, the SKY130 PDK under `PDK_ROOT`, and the sign-off command
`signoff`, which runs
every bench at every corner and judges the figures against the limits. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failed item is listed in `signoff/pending`, which is printed after each run.

Main job, the whole modulator at tt with its output spectrum (about 30 minutes with the layout and
its extraction, written to `doc/modulator_spectrum_tt.png`, figures printed):

```
python3 -m pip install -r requirements.txt && make modulator
```

Tests, the measurement code's unit tests and then `signoff run` on every configuration (the
command that CI runs):

```
python3 -m pip install -r requirements.txt && make test
```

Other targets: `make plots` (the datasheet's curves from the model and from a whole `signoff run`),
`make logic-flow` (the test logic through the kit's OpenROAD flow into `build/flow`), `make layout` (draws integrator1 into `build/layout/integrator1.gds` and extracts
the netlist that the benches simulate), `make loop` (ideal loop over the RC and delay grid), `make tables` (gm/ID and delay
tables from ngspice sweeps), `make sim BENCH=quantizer CORNER=ff_hot` (one bench at one corner),
`make modulator-diag DIAG_METHOD=gear DIAG_CORNER=tt` (the transient with its decisions checked
against the loop filter's output, with Gear's method or a 0.1 ns step limit), `make crossed` (each
block's short benches at crossed corners).
