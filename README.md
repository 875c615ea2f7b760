# bode-quadrature-adc

A second-order continuous-time quadrature bandpass sigma-delta modulator for a low-IF GSM/EDGE
receiver in SKY130. It converts a complex IF signal (I + jQ) into two 1-bit streams at 13 MHz, with
its noise-transfer zeros at +100 kHz and a complex signal band from 0 to +200 kHz (OSR 65). The loop
filter is a chain of two complex RC integrators with weighted capacitive feedforward summation
(CICFF): the first integrator's output is summed into the second integrator's virtual ground by a
capacitor Ck1, and compensation resistors R_S1 from the other path move the zeros of that summation
from DC to the IF. Every block is designed at transistor level from the kit's 1.8 V devices,
res_high_po resistors and cap_mim_m3_1 capacitors, and a SystemVerilog test mode measures the IF of
the first integrator on the tester.

The loop follows Kim, Joeres, Wunderlich and Heinen, "A 2.7 mW, 90.3 dB DR Continuous-Time Quadrature
Bandpass Sigma-Delta Modulator for GSM/EDGE Low-IF Receiver in 0.25 um CMOS", IEEE Journal of
Solid-State Circuits, 2009, Section II.

## Block diagram

```
 vin_i ──R_in──┐                        ┌──R2, Ck1──┐
               ├─[integrator1 I]──y1_i──┤           ├─[integrator2 I]──y2_i──[quantizer I]──┬── dout_i
 dac_i ──R_dac─┘     ↕ R_C1             │  ↕ R_S1   │     ↕ R_C2, Cd ← dac_i              │
 vin_q ──R_in──┐                        │           │                                     │
               ├─[integrator1 Q]──y1_q──┤           ├─[integrator2 Q]──y2_q──[quantizer Q]──┼── dout_q
 dac_q ──R_dac─┘                        └──R2, Ck1──┘                                     │
     ↑                                                                                    │
 [feedback_dac I, Q] ←── d, d_b: retimed decision, or the test bit in test mode ──────────┘

 [bias]: 4 × 20 µA and VCM      [clock]: clk, clk_late      [test_mode]: SystemVerilog, via d_cosim
```

| cell | contents |
|---|---|
| `ota` | folded-cascode OTA (nfet_01v8_lvt input pair) with a differential-difference CMFB as its own subcircuit |
| `integrator1` | two OTAs, C1, R_in, R_dac and R_C1 of both paths, a compensation MIM at each output, reset switches across C1 |
| `integrator2` | two OTAs, C2, Ck1, Cd, R2, R_C2 and R_S1 of both paths, a resistive reset (R_T = R2 and a switch) across C2 |
| `quantizer` | StrongARM comparator, NAND SR latch, retiming flip-flop on clk_late, test mux after it, DAC drivers |
| `feedback_dac` | transmission gates that switch each R_dac end between vrefp and vrefn (NRZ) |
| `clock` | input buffer and clk_late, delayed by two res_high_po and MIM stages |
| `bias` | beta-multiplier reference on res_high_po with start-up, four cascoded outputs, VCM divider |
| `logic_buffer` | drivers from the test logic to the integrators' reset switches |
| `modulator` | top level, wiring only |

## Results

All figures are from the transistor schematic with estimated junction and wire loads (nothing is
drawn yet), at the five locked corners, from the benches named in the next section.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | bench |
|---|---|---|---|---|---|---|---|
| ota_ugf | ≥ 20 MHz | 127.1 | 90.35 | 96.87 | 170.3 | 176.6 | ota_gain |
| ota_dc_gain | ≥ 55 dB | 57.34 | 56.21 | 56.96 | 57.43 | 57.99 | ota_gain |
| ota_pm_differential | ≥ 50° | 80.0 | 79.5 | 81.2 | 79.1 | 80.7 | ota_loops |
| ota_pm_common_mode | ≥ 50° | 88.9 | 90.6 | 92.0 | 86.4 | 87.5 | ota_loops |
| bias_startup | ≤ 10 µs | 0 | 0.13 | 0 | 0 | 0 | bias_startup |
| excess_loop_delay (late edge) | ≤ 0.17 Ts | 0.116 | 0.145 | 0.158 | 0.086 | 0.096 | quantizer |
| excess_loop_delay (early edge) | ≥ 0.08 Ts | 0.115 | 0.144 | 0.157 | 0.085 | 0.096 | quantizer |
| quantizer_decisions | all right | yes | yes | yes | yes | yes | quantizer |
| test_mode_if_error, +6 mV run | ≤ 4 % | 2.45 | 1.38 | 1.36 | not finished | 206 (miss) | test_mode |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | | | | logic_bench (Icarus) |
| modulator_sndr_typical | ≥ 60 dB | 51.9 (miss) | | | | | modulator |
| modulator_stable | ≥ 50 dB | 51.9 | not finished | 38.5 (miss) | not finished | not finished | modulator |
| modulator_tone_side | ≥ 40 dB | 53.3 | not finished | 43.0 | not finished | not finished | modulator |
| power | ≤ 6.5 mW | 3.62 | | | | | modulator |

The OTA, bias and quantizer figures and the resonance come from the verification run of
`signoff run` on a clean clone in this session. The test-mode counts come from `signoff sim ...
test_mode` runs of the same commit's logic and circuits, of which only the transient with +6 mV
of offset had finished at every corner but ff_cold when this was written. At ff_hot the count is
70 cycles in place of about 214, so the row is open. The modulator figures at tt and ss_hot come from the
same verification run (the output spectrum at tt is `doc/modulator_spectrum_tt.png`). The first
whole transistor modulator converts the tone on the right side, but its in-band SNDR is 8 dB short
at tt and 11.5 dB short of the stability row at ss_hot. The deck's swing measures name differential
vectors that it does not save, and ngspice's 'no such vector' error voids the bench's runs in
signoff, so every modulator row (power included, 3.62 mW in the log) is open until the deck is
mended.

Not built yet, and listed in `signoff/pending`: the model with each corner's block parameters (rows
sndr_peak, image_rejection, dynamic_range and model_agreement), the layout of integrator1, the
OpenROAD flow of the test logic, and the datasheet. The ideal loop alone (`make loop`, model) gives
a worst peak SQNR of 66.4 dB over RC 0.73 to 1.33 and excess delay 0.08 to 0.17 Ts, short of the
67 dB that the loop was planned for.

## Run time

The modulator transient is the longest run. With the test logic in d_cosim it needs the options
xtrtol = 7 and chgtol = 1 fC (see the design notes). In this session's verification run, with
ten simulations sharing eight cores, the 2600-cycle transient at tt had used 00:40:20 of CPU without
finishing when the session ended, so its CPU time per clock cycle and the wall time of a whole CI
run are not known yet. Signoff runs the corners side by side, and CI needs eight cores to stay
within its two hours. The 30 minutes that CI aims at are not met.
