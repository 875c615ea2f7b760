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

RESULTS_TABLE

## Verification

Every block has its own testbench, and the whole modulator runs as transistors with the test logic
co-simulated in Icarus through ngspice's d_cosim. `signoff run` runs each bench at the five locked
corners (tt; ss at 1.62 V, -40 °C and 125 °C with resistors and capacitors high; ff at 1.98 V,
-40 °C and 125 °C with them low).

| bench | what it measures |
|---|---|
| `ota_gain` | AC of integrator1 loaded by integrator2: the OTA's gain as output over virtual-ground voltage, DC gain and unity-gain frequency |
| `ota_loops` | differential and common-mode loop gain of the I-path OTA in its integrator, each loop opened by a Middlebrook probe between the subcircuits |
| `bias_startup` | supply ramp from 0 V: time from 90 % of VDD to the reference current within 2 % of its final value |
| `quantizer` | clk_late delay, excess loop delay at both edges, comparator resolution, DAC switch resistance, decisions and the test mux |
| `test_mode` | AC resonance of integrator1 (complex drive), then two transients of the whole modulator with the test logic, with an input offset of either sign (6 mV, which moves the ringing's centre as 2.6 mV of OTA offset does); prints the worse IF error and the runs with a wrong sign |
| `modulator` | 2600-cycle transient with a -6 dBFS complex tone at 150 kHz through 1 kΩ sources, 13 MHz clock with 1 ns edges through 50 Ω, references through 20 Ω; SNDR and tone side over 2080 samples, power, peak swing of each integrator |
| `logic_bench` | the test logic's self-checking bench in Icarus: ±75, ±100 and ±137 kHz, both slip polarities, comparator offsets, DAC ripple, a stuck comparator, reset from unknown |

The spectrum code subtracts the window-weighted mean before a Hann-windowed FFT, integrates the
complex band from 0 to +200 kHz with ±2 bins left out around the tone, and reports the offset on
its own. Noise of the clocked circuit is not simulated in the transient (ngspice's devices are silent
there), and no noise figure is claimed yet.

Two planted faults are run by `signoff run`: a start-up device whose gate is on the node it drives
(caught by `bias_startup` at the corners where the reference does not start by leakage), and a
swapped comparison in the test logic's sign rule (caught by `logic_bench`).

## Set-up

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, the sky130A PDK under
`PDK_ROOT`, GNU make, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the
sign-off command of this machine, which runs every bench at every corner and judges each figure
against the locked limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything failing is on the pending list (`signoff/pending`), which CI prints.

The main job simulates the whole modulator at tt and writes its output spectrum to
`doc/modulator_spectrum_tt.png`:

    python3 -m pip install -r requirements.txt && make modulator

The tests (pytest, then `signoff run` on each configuration, then the pending list):

    python3 -m pip install -r requirements.txt && make test

Other targets: `make tables` rebuilds the gm/ID and delay tables, `make loop` prints the loop
coefficients over the RC and delay grid, `make sim BENCH=ota_gain CORNER=ss_cold` runs one bench at
one corner, and `make logic-bench` runs the test logic's self-checking bench in Icarus.
