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
capacitors. A SystemVerilog test mode measures the IF of the first integrator on the tester, and
its trim sequence sets one code for the capacitor banks of both integrators, which brings the RC
product back to 1.00 ± 3 %.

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
| `integrator1` | two OTAs, C1 as a trim bank, R_in, R_dac and R_C1 of both paths, the split-zero T networks with a switch that opens them while the second integrator is in reset, a compensation MIM at each output, reset switches across C1 |
| `integrator2` | two OTAs, C2 and Ck1 as trim banks, Cd, R2, R_C2 and R_S1 of both paths, a resistive reset (R_T = R2 and a switch) across C2 |
| `quantizer` | StrongARM comparator on the rising edge of clk, NAND SR latch, retiming flip-flop and test-bit flip-flop on the falling edge, test mux after them, DAC drivers |
| `feedback_dac` | transmission gates that switch each R_dac end between vrefp and vrefn (NRZ) |
| `clock` | input buffer that gives clk and clk_b with matched edges |
| `bias` | beta-multiplier reference on res_high_po with start-up, four cascoded outputs, VCM divider |
| `logic_buffer` | drivers from the test logic to the integrators' reset switches and trim banks, each with its complement |
| `modulator` | top level, wiring only |

Element values come from the loop script (`make loop`), which maps the NTF to the continuous-time
coefficients at the nominal delay of 0.513 Ts and scales them for the integrators' swing:

| coefficient | value | element (nominal) |
|---|---|---|
| a1·Ts | 0.235 | R_in = R_dac = 332 kΩ (324 kΩ in the kit's typical model), C1 = 0.986 pF at code 12 |
| a2·Ts | 0.228 | R2 = 843 kΩ, C2 = 0.4 pF at code 12 |
| k1 | 0.752 | Ck1 = 301 fF at code 12 |
| kd | 0.086 | Cd = 34 fF, not trimmed |
| g·Ts | 0.00345 | T network: 2 × 720 kΩ per side, 49 kΩ between the p and n midpoints (22.6 MΩ) |
| ωc | 2π·100 kHz | R_C1 = 1.61 MΩ, R_C2 = 3.98 MΩ, R_S1 = 5.29 MΩ |

The first integrator's impedance is set by its thermal noise, about -82.3 dBFS in band from its
resistors (loop script), and the second integrator's by the first amplifier's load: R2, R_C2 and
R_S1 are high enough that the first amplifier's loaded gain keeps at least 56.9 dB at every corner
(integrator1_dc_gain on the extracted block, CI de5e8a1; 56.4 dB before the trim).

## RC trim

The loop converts across the whole RC range untrimmed, and every row of the specification is
judged untrimmed at the power-up code. A trim brings the RC product of both integrators to
1.00 ± 3 % at the temperature of the trim. One 5-bit code scales C1, C2 and Ck1 of every half-path
together, each as 33 + code units of C/45 (0.733 to 1.422 C in 2.2 % steps, code 12 gives C), so
k1 holds and both integrators' resonances move by one factor. Cd stays fixed: on the two largest
bits it would gain 0.7 dB of worst ideal peak SQNR over the trimmed grid, under the 1 dB that would
pay for its switches (`make loop`).

With trim_en high when test_en rises, the test logic measures the resonance at code 12 (count0),
applies code = (33 + 12)·260/count0 − 33 (rounded half up, clamped to 0 to 31), measures again,
corrects once more if the count is more than 6 cycles from 260, and ends with done. A timeout or a
last count more than 3 % from 260 sets trim_fail and restores code 12. trim_load with trim_in[4:0]
loads a stored code. The inputs must be muted to below -63 dBFS within 50 kHz of the resonance
while the trim runs, and the receiver should trim again after a change of about 40 K. The
datasheet gives the pins, the sequence and the law in full.

## Results

The first integrator is simulated from the extracted netlist of its layout (capacitance only), and
every other block from its transistor schematic with estimated junction and wire loads. The model
rows come from the loop model with each corner's block parameters, which the model bench fits to
simulations of those same netlists. Untrimmed rows are at the power-up code 12. The figures are
from `signoff run` in the clean-clone CI run of commit de5e8a1 on 2026-12-22 (`.ci/run` with an
empty HOME), which ended SIGNOFF PASS on both configurations. The trimmed conversion's figures
come from `make trimmed` on cc3fc90 (the benches of de5e8a1), outside CI; its code row read 31 at
both corners because the bench counted every bit as high, while the logged levels give the codes
1 and 27 that were loaded (fixed since, not run again). The design notes keep the earlier runs and
what each gave (CI runs with the trim). A dash marks a figure that those runs had not given when
this was written.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| integrator1_dc_gain | ≥ 55 dB | 58.90 | 60.16 | 58.31 | 58.71 | 56.98 | integrator1_gain (integrator1.toml) |
| ota_ugf | ≥ 20 MHz | 94.3 | 70.6 | 74.8 | 120.8 | 126.7 | ota_gain |
| ota_dc_gain | ≥ 55 dB | 58.60 | 57.42 | 58.18 | 58.71 | 59.28 | ota_gain |
| ota_pm_differential | ≥ 50° | 82.8 | 78.6 | 82.2 | 81.2 | 83.2 | ota_loops (schematic copy) |
| ota_pm_common_mode | ≥ 50° | 100.6 | 105.0 | 104.6 | 98.1 | 99.4 | ota_loops (schematic copy) |
| bias_startup | ≤ 10 µs | 0.00 | 0.13 | 0.00 | 0.00 | 0.00 | bias_startup |
| excess_loop_delay_late | ≤ 0.52 Ts | 0.507 | 0.511 | 0.509 | 0.505 | 0.504 | quantizer |
| excess_loop_delay_early | ≥ 0.50 Ts | 0.506 | 0.510 | 0.508 | 0.505 | 0.504 | quantizer |
| quantizer_hold | 0 edges | 0 | 0 | 0 | 0 | 0 | quantizer |
| quantizer_decisions | all right | yes | yes | yes | yes | yes | quantizer |
| test_mode_if_error | ≤ 4 % | 0.03 | 0.40 | 0.39 | 0.86 | 0.07 | test_mode |
| test_mode_sign | 0 wrong | 0 | 0 | 0 | 0 | 0 | test_mode |
| modulator_sndr_typical | ≥ 60 dB | 70.77 |  |  |  |  | modulator |
| modulator_stable | ≥ 50 dB | 70.77 | 65.81 | 64.55 | 64.64 | 70.81 | modulator |
| modulator_tone_side | ≥ 40 dB | 50.32 | 53.24 | 49.59 | 52.21 | 48.48 | modulator |
| dac_edge_spread | ≤ 10 ps | 1.13 | 1.07 | 1.10 | 1.47 | 0.58 | modulator |
| swing_first_integrator | ≤ 0.7 V | 0.370 | 0.278 | 0.245 | 0.640 | 0.529 | modulator |
| swing_second_integrator | ≤ 0.8 V | 0.392 | 0.323 | 0.317 | 0.653 | 0.563 | modulator |
| power | ≤ 6.5 mW | 3.61 |  |  |  |  | modulator |
| model_agreement | ≤ 3 dB | 0.56 | 0.05 | 0.43 | 0.23 | 1.15 | modulator (model against extracted) |
| sndr_peak | ≥ 64 dB | 73.94 | 71.57 | 69.52 | 64.89 | 70.35 | model |
| dynamic_range (stretch) | ≥ 72 dB | 75.83 | 75.43 | 76.07 | 73.99 | 74.34 | model |
| trim_resonance_first | ≤ 3 % | 0.81 | 0.71 | 0.46 | 0.42 | 0.35 | test_mode (trim run) |
| trim_resonance_second | ≤ 3 % | 0.75 | 0.48 | 0.13 | 1.59 | 1.28 | test_mode (trim run) |
| trim_no_fail | 0 | 0 | 0 | 0 | 0 | 0 | test_mode (trim run) |
| trim_tracking | ≤ 1 % (tt) | 0.13 | – | – | – | – | resonance |
| sndr_peak_trimmed | ≥ 70 dB | 73.94 | 74.00 | 73.38 | 73.28 | 73.30 | model at the trimmed code |
| trimmed dynamic range (printed) |  | 75.83 | 77.92 | 77.02 | 74.61 | 73.13 | model at the trimmed code |
| modulator_trimmed_sndr | ≥ 70 dB |  |  | 70.87 | **67.31 (misses)** |  | modulator_trimmed (make trimmed, outside CI) |
| modulator_trimmed_tone_side | ≥ 40 dB |  |  | 52.05 | 47.95 |  | modulator_trimmed (make trimmed, outside CI) |
| image_rejection | ≥ 40 dB | 50.0 (worst of 30 mismatch samples, 68.2 best) | | | | | model_mismatch (model with the extracted integrator's I/Q errors) |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 (18889 checks) | | | | | logic_bench (Icarus) |
| flow_setup_slow, flow_hold_slow | ≥ 0 ns | 31.93, 0.348 | | | | | logic_flow (OpenROAD) |
| flow_setup_fast, flow_hold_fast | ≥ 0 ns | 34.27, 0.148 | | | | | logic_flow (OpenROAD) |
| flow_routed | 0 violations | 0 | | | | | logic_flow (OpenROAD) |

ota_loops opens the amplifier's loops in a hand copy of the first integrator's schematic network,
because the extracted block has no point where they can be opened; this is listed in
`signoff/pending`, and so is the trimmed conversion, which runs outside CI. trim_tracking is judged
at tt, where C1 is sized against the extraction; at the other corners, where the two integrators'
own loading already differs by about 1 %, `signoff sim` of the resonance bench gave 0.84 to 1.16 %.

The test mode runs with ±6 mV of input offset at every corner, and at ss_cold and ss_hot also with
±20 mV of comparator offset against it. The run with -6 mV runs the trim sequence, and its first
count is judged with the others. The modulator transient is 2340 cycles with a -6 dBFS complex tone
at 150 kHz, of which the last 2080 samples are taken. The model's noise is an estimate from .noise. The datasheet, `doc/datasheet.rst`, gives
every row at every corner with its source and run, the pins, the test mode and the trim, the model's
block parameters at each corner and the main curves.

## Layout

The first integrator, which sets the matching of the I and Q paths, is drawn and every bench
simulates its extracted netlist (capacitance only). `layout/integrator1.tcl` draws it with Magic and
the kit's device generators, from the amplifier and switch cells in `layout/ota.tcl` and the
resistor and capacitor arrays in `layout/passives.tcl`, and `layout/extract.tcl` writes the netlist.

![integrator1 layout](doc/integrator1_layout.png)

| part | arrangement |
|---|---|
| amplifiers | the I and Q amplifiers side by side, mirrored about the block's axis; input pair, folding sources and cascodes interdigitated ABBA |
| capacitors | the fixed parts of the four C1 banks in a 4 × 4 common-centroid array of 8.91 µm squares, bit 4 (two squares a half-path) in the rows above and below it and bit 3 in its middle row, inside a ring of dummies; the three smallest bits in rows below, each half-path in its own column; the compensation capacitors in a second array of four units each |
| resistors | straight res_high_po segments of 161 to 180 µm joined in metal, each kind's I and Q resistors interleaved ab..ba with a dummy at both ends |
| bank switches | a row between the capacitor array and the channel, each half-path's group under its own column, the on switches single-finger |
| routing | one metal3 track a net in a channel between the rows, the ten trim nets entering from the left edge, a grounded track between every two nets, grounded buses between the I and Q buses of the array, vss and vdd spines on both sides |

The block is 366.6 × 686.5 µm (0.252 mm²). The picture is drawn by `layout/plot.py` from the GDS of
`make layout`.

## Run time

The clean-clone CI run of commit de5e8a1 (`.ci/run` with an empty HOME, both configurations at
once, each `signoff run -j 12`, nothing else running) took 7,098 s of wall time (118 minutes) and
45,963 s of user CPU (766 minutes, against 261 minutes before the trim) on the eight cores of
that run's machine. The project's CI took 6,908 s on commit ea90457, with the same benches. The
clean-clone run of commit 3da1f72, the same benches on a later session's machine, took 2,004 s;
its CPU was not measured. CI within 45 minutes, and within 80 minutes of CPU more than before the
trim, is not met by the project's CI, and `signoff/pending` lists it. The benches of the de5e8a1
run took these minutes of wall time a corner (first to last
file of each run folder):

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| modulator | 107.2 | 114.3 | 108.9 | 106.9 | 102.4 |
| test_mode | 67.3 | 76.9 | 75.6 | 63.0 | 61.9 |
| model | 15.6 | 13.9 | 9.8 | 13.2 | 12.6 |
| quantizer | 4.5 | 6.0 | 4.9 | 3.9 | 3.5 |
| resonance | 3.9 | | | | |
| logic_flow | 11.1 (two threads) | | | | |
| model_mismatch | 32.8 in all, 30 samples | | | | |

Every other bench took under a minute a corner, and the faults check 188 s after the benches. The
whole modulator's 2340-cycle transient sets the run time. With the trim banks every time point
evaluates 554 transistors where it evaluated 394, which costs about half again as much, and eight
runs side by side on that machine do the work of about 4.5 runs alone, so each transient needs
about 3.5 s of wall time a cycle while the test-mode transients run beside it and about 1.9 s after they
end (design notes, cost of the banks measured alone). `make check` runs the two configurations
side by side.

## Use

The project needs ngspice (45), Icarus Verilog, Magic, netgen and KLayout, the OpenROAD flow
scripts under `FLOW_HOME` with their OpenROAD and Yosys, GNU make, Python 3 with
the packages in `requirements.txt`, the SKY130 PDK under `PDK_ROOT`, and the sign-off command
`signoff`, which runs
every bench at every corner and judges the figures against the limits. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failed item is listed in `signoff/pending`, which is printed after each run.

Main job, the whole modulator at tt with its output spectrum. It prints the transient's cycle
count every 130 cycles with an estimate of the time left, then the bench's figures, and writes the
spectrum to `build/main/modulator_spectrum_tt.png`:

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
block's short benches and the test mode with its trim at four crossed corners, and the whole
modulator untrimmed and trimmed where the passives cross the transistors).
