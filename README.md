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
drawn yet), from the whole `signoff run` of a clean-clone CI run of commit 911ce83 on 2026-12-20
(`.ci/run`, empty HOME), whose cells and benches are those of this commit.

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
| test_mode_if_error | ≤ 4 % | 1.65 (1) | 1.38 (1) | 1.36 (1) | 1.27 (1) | 1.10 (1) | test_mode |
| test_mode_sign | 0 wrong | 0 | 0 | 0 | 0 | 0 | test_mode |
| logic_bench, logic_reset | 0 failures, 0 unknown | 0, 0 | | | | | logic_bench (Icarus) |
| modulator_sndr_typical | ≥ 60 dB | 48.9 (2) | | | | | modulator |
| modulator_stable | ≥ 50 dB | 48.9 (2) | 26.7 | 33.0 | none (3) | 32.6 | modulator |
| modulator_tone_side | ≥ 40 dB | 51.6 | 32.2 | 44.5 | none (3) | 36.1 | modulator |
| power | ≤ 6.5 mW | 3.62 | | | | | modulator |
| swing_first_integrator | ≤ 0.7 V | 0.73 | 0.60 | 0.39 | none (3) | 0.92 | modulator |
| swing_second_integrator | ≤ 0.8 V | 0.71 | 0.74 | 0.45 | none (3) | 0.92 | modulator |

1. Gear's method, each transient stopped 0.1 µs after done. Counts: tt 256 and 258, ss_cold 310 and
   312, ss_hot 338 and 340, ff_cold 194 and 196, ff_hot 212 and 214 (+6 and −6 mV of input offset).
2. The spectrum, from the same run, is in doc/modulator_spectrum_tt.png. The noise is shaped, with
   an unshaped in-band error gathered in short stretches of the record. At ss_cold the spectrum is
   flat, and at ss_hot and ff_hot it is only weakly shaped; the design notes give the suspected
   cause, the retiming flip-flop's slave latch under trapezoidal integration. A deck with timestep
   breakpoints across the DAC window (working copy, same day) read 42.4 dB at tt, 38.8 at ss_hot
   and 33.4 at ff_hot.
3. The ff_cold transient had not finished at the bench's 110-minute limit, so signoff has no figure.

The modulator rows are not met and are listed in `signoff/pending`, as is every part below.

Not built yet, and listed in `signoff/pending`: the model with each corner's block parameters (rows
sndr_peak, image_rejection, dynamic_range and model_agreement), the layout of integrator1, the
OpenROAD flow of the test logic, and the datasheet. The ideal loop alone (`make loop`, model) gives
a worst peak SQNR of 66.4 dB over RC 0.73 to 1.33 and excess delay 0.08 to 0.17 Ts, short of the
67 dB that the loop was planned for.

## Run time

The clean-clone CI run of commit 911ce83 took 6,618 s of wall time on eight cores, ending SIGNOFF
OPEN; signoff runs ten benches at once, and the test mode's two offset transients run side by side,
so that up to fifteen ngspice runs share the cores. The modulator transient at tt ended after 5,848 s
of wall time with about 4,030 s of CPU, 1.55 s a clock cycle (its CPU time read 3,697 s 332 s
before it ended, when it had a core of its own). With a core of its own (seven runs on the eight
cores), an 80-cycle run of the same deck took 1.23 s of CPU a cycle, set-up included, and 2.5 s
with Gear's method. The ff_cold transient, the slowest, reached the
bench's 110-minute limit, which also bounds CI's time below its two hours. A deck with timestep
breakpoints across the DAC window took 2.15 s of CPU a cycle at tt with ten runs sharing the cores,
too long for five corners in CI. The 30 minutes that CI aims at are not met.
