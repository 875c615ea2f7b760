Quadrature bandpass sigma-delta modulator
=========================================

The modulator converts a complex low-IF signal (I + jQ) into two 1-bit streams at 13 MHz for a
GSM/EDGE receiver in SKY130. It is a second-order continuous-time loop built as a chain of two
complex RC integrators with weighted capacitive feedforward summation (CICFF), after Kim, Joeres,
Wunderlich and Heinen, "A 2.7 mW, 90.3 dB DR Continuous-Time Quadrature Bandpass Sigma-Delta
Modulator for GSM/EDGE Low-IF Receiver in 0.25 um CMOS", IEEE Journal of Solid-State Circuits,
2009, Section II. The IF is 100 kHz, the complex signal band runs from 0 to +200 kHz (OSR 65), and
the two zeros of the noise transfer function are split to 42 and 158 kHz. Every block is built
from the PDK's 1.8 V devices, res_high_po resistors and cap_mim_m3_1 capacitors. A test mode
measures the resonance of the first integrator, which sets the IF, in about 20 to 35 µs on a
tester.

Pins
----

The analog top level is the subcircuit ``modulator``.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function and requirements
   * - vin_i_p, vin_i_n, vin_q_p, vin_q_n
     - input
     - Differential I and Q inputs into R_in (324 kΩ at tt) at a virtual ground. Common mode
       VDD/2 ± 50 mV. Muted to below -63 dBFS within 50 kHz of the resonance while the test mode
       or the trim runs.
   * - vrefp, vrefn
     - input
     - DAC references, VDD/2 + 0.5 V and VDD/2 − 0.5 V, from a low-impedance buffer (20 Ω in
       the testbenches). Their difference sets full scale.
   * - clk_in
     - input
     - 13 MHz clock, duty cycle 45 to 55 %, jitter at most 20 ps rms. The testbenches drive
       clk_in with 0.2 ns edges through 50 Ω. A slower clock edge needs trtol = 1 in ngspice,
       because its default tolerance mistimes the DAC edges.
   * - clk
     - output
     - Buffered clock for the test logic.
   * - dout_i, dout_q
     - output
     - Bit streams. They change after the falling edge of clk and are valid at its rising edge.
   * - int1_reset, int2_reset
     - input
     - From the test logic. High holds the first or the second integrator in reset.
   * - test_sel
     - input
     - From the test logic. High gives the DACs the test bits instead of the decisions.
   * - test_bit_i, test_bit_q
     - input
     - From the test logic (dac_i, dac_q). Retimed on the falling edge of clk like the decisions.
   * - trim0 to trim4
     - input
     - From the test logic (trim[4:0]). The code of the capacitor banks of both integrators,
       buffered inside with their complements.
   * - vcm
     - output
     - VDD/2 from a res_high_po divider, high impedance. It also sets the amplifiers' output
       common mode and must only drive a high-impedance input.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.

The test logic (``test_mode``, SystemVerilog) is clocked by clk and connects to the pins above.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function and requirements
   * - clk
     - input
     - From the modulator's clk.
   * - rst_n
     - input
     - Low holds both integrators in reset and the logic idle. It is asserted asynchronously,
       and its release must be synchronous to clk because it is not synchronized inside.
   * - test_en
     - input
     - A rising edge starts the IF measurement, a falling edge returns to normal operation.
       It is synchronized to clk by two flip-flops.
   * - cmp_i, cmp_q
     - input
     - From dout_i and dout_q.
   * - int1_reset, int2_reset, test_sel
     - output
     - To the modulator's pins of the same names.
   * - dac_i, dac_q
     - output
     - To test_bit_i and test_bit_q.
   * - count[8:0]
     - output
     - Clock cycles in two periods of the first integrator's ringing.
   * - if_negative
     - output
     - High when the IF came out negative (I and Q swapped).
   * - done
     - output
     - High when count and if_negative are valid.
   * - timeout
     - output
     - High when no result was found within 511 cycles of the kick.
   * - trim_en
     - input
     - High when test_en rises runs the trim sequence instead of a bare measurement.
   * - trim_load, trim_in[4:0]
     - input
     - trim_load high at a rising edge of clk while no test runs loads trim_in as the code.
   * - trim[4:0]
     - output
     - The code in force, to the modulator's trim0 to trim4. 12 after rst_n.
   * - trim_fail
     - output
     - High when the last trim timed out or ended more than 3 % from 260; the code is then 12.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - −40
     - 27
     - 125
     - °C
   * - Clock frequency
     -
     - 13
     -
     - MHz
   * - Clock duty cycle
     - 45
     - 50
     - 55
     - %
   * - Reference difference vrefp − vrefn
     -
     - 1.0
     -
     - V
   * - Input common mode, from VDD/2
     - −50
     -
     - +50
     - mV

The rows below are judged at five corners, a few at tt alone. The resistor and capacitor corners
move the RC products of all integrators together.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 24

   * - Corner
     - Process
     - VDD (V)
     - Temperature (°C)
     - res_high_po and MIM
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - −40
     - high
   * - ss_hot
     - ss
     - 1.62
     - 125
     - high
   * - ff_cold
     - ff
     - 1.98
     - −40
     - low
   * - ff_hot
     - ff
     - 1.98
     - 125
     - low

Normal operation
----------------

While rst_n is low both integrators are held in reset (C1 shorted, C2 in its resistive reset) and
test_sel is low. The bias reference starts within 10 µs of VDD reaching 90 %. After rst_n is
released the logic releases both integrators at the next rising edge of clk and the loop runs.
The testbenches discard the first 260 cycles (20 µs) before they take a spectrum.

The comparators decide on the rising edge of clk, and the decision is retimed on the falling
edge, which switches the NRZ DACs. The excess loop delay is therefore half a clock period plus
about 1 ns of flip-flop and driver delay, and the duty cycle moves it directly. The loop
coefficients are chosen for 0.45 to 0.57 Ts, which a duty cycle of 45 to 55 % keeps. The
comparator's own decision time does not enter the loop delay.

A high output bit is +1 and a low bit is −1, and the output is the complex stream
d = d_i + j·d_q. A complex input tone of amplitude A (I = A·cos ωt and Q = A·sin ωt, so that Q lags
I by 90°) appears at +ω in the output spectrum, and 0 dBFS is A = 1.0 V differential peak on each
path. In-band figures integrate the complex spectrum from 0 to +200 kHz, with a Hann window, the
tone's ±2 bins set aside and the window-weighted mean reported on its own as the offset.

Test mode
---------

The test mode measures the resonance of the first complex integrator, ωc = 1/(R_C1·C1), which
sets the IF and moves with the RC product over process and temperature. No trim is applied. A
tester uses it as follows:

1. With the clock running and rst_n high, test_en is raised.
2. The logic holds both integrators in reset for 8 cycles and gives the DACs its own alternating
   bits. It then releases the first integrator and keeps the second in its resistive reset, where
   it passes the first integrator's ringing to the comparators.
3. Four cycles later the I DAC repeats one bit. This kicks the first integrator, which rings at
   its resonance. Flips in the 10 cycles after the kick are ignored.
4. The logic counts clock cycles from the next flip of dout_i to the fourth flip after it (two
   periods) and compares the midpoints of the low intervals of dout_i and dout_q for the sign.
5. done rises 19 to 34 µs after test_en, later for a lower resonance. If no result is found
   within 511 cycles of the kick (about 40 µs after test_en), timeout rises instead.
6. The tester reads count[8:0] and if_negative, and lowers test_en. Both integrators are reset
   for 8 cycles and the loop closes again. The result stays on the pins until the next test starts
   or rst_n is asserted.

The resonance is f = 2·fs/count, so a count of 260 is 100 kHz, and the RC product relative to
nominal is count/260. The count is accurate to ±2 cycles, about 1 % at the highest resonance.
if_negative must be low. dout_i and dout_q carry no conversion while test_en is high.

The test-mode bench compares the estimate with the resonance of integrator1 from an AC analysis of
the same circuit. Each corner is run with ±6 mV of input offset, and the slow corners also with
±20 mV of comparator offset against it. The run with -6 mV alone runs the trim sequence. The counts
of the CI run of commit de5e8a1 (integrator1 extracted) are below, in the order +6 mV, -6 mV, and
at the slow corners (+6, -20) mV and (-6, +20) mV of input and comparator offset.

.. list-table::
   :header-rows: 1
   :widths: 12 16 24 24 14

   * - Corner
     - Resonance (kHz)
     - Counts
     - Estimates (kHz)
     - Worst error (%)
   * - tt
     - 100.81
     - 258, 258
     - 100.775
     - 0.03
   * - ss_cold
     - 83.13
     - 312, 314, 314, 312
     - 83.333, 82.803
     - 0.40
   * - ss_hot
     - 76.32
     - 342, 340, 340, 340
     - 76.023, 76.471
     - 0.39
   * - ff_cold
     - 133.80
     - 196, 196
     - 132.653
     - 0.86
   * - ff_hot
     - 122.72
     - 212, 212
     - 122.642
     - 0.07

The trim run (its first count is the -6 mV run's count above) left these codes, with both
integrators' AC resonance at the code:

.. list-table::
   :header-rows: 1
   :widths: 12 12 10 14 18 18 10

   * - Corner
     - count0
     - Code
     - Last count
     - integrator1 at the code (kHz)
     - integrator2 at the code (kHz)
     - trim_fail
   * - tt
     - 258
     - 12
     - 258
     - 100.81
     - 100.75
     - 0
   * - ss_cold
     - 314
     - 4
     - 258
     - 100.71
     - 100.48
     - 0
   * - ss_hot
     - 340
     - 1
     - 260
     - 100.46
     - 100.13
     - 0
   * - ff_cold
     - 196
     - 27
     - 258
     - 100.42
     - 101.59
     - 0
   * - ff_hot
     - 212
     - 22
     - 260
     - 100.35
     - 101.28
     - 0


RC trim
-------

The loop converts across the whole RC range untrimmed, and every row of the specification is
judged untrimmed at the power-up code. The trim is a mode on top of it: it brings the RC product
of both integrators to 1.00 ± 3 % at the temperature of the trim, so that the NTF zeros sit about
the IF again.

One 5-bit code scales C1, C2 and Ck1 of every half-path together. Each is a fixed part of 33 units
of C/45 and binary units of 1 to 16:

.. math::

   C(\text{code}) = C \cdot \frac{33 + \text{code}}{45}

so the bank spans 0.733 to 1.422 C in steps of 2.2 %, and the power-up code 12 gives C. k1 = Ck1/C2
stays put, and a1, a2 and the resonance of both integrators move by the same factor. Cd is not
trimmed. Each unit is switched at its virtual-ground end and tied to vcm when off.

With trim_en high when test_en rises, the logic

1. loads code 12 and measures the resonance as in the test mode (count0);
2. computes code1 = (33 + 12)·260/count0 − 33, rounded half up and clamped to 0 to 31, applies it
   with both integrators in reset and measures again (count1);
3. if count1 is more than 6 cycles from 260, corrects once more from count1 and code1 by the same
   law and measures a third time;
4. ends with done. A timeout in any measurement, or a last count outside 253 to 267 (3 %), sets
   trim_fail and restores code 12.

count shows the last measurement's count and if_negative the first's. The whole sequence ends
within 110 µs at the slowest resonance. A stored code is loaded instead with trim_load and
trim_in[4:0] while no test runs. trim[4:0] always shows the code in force.

The inputs must be muted to below -63 dBFS within 50 kHz of the resonance during the sequence,
because the open first integrator amplifies a signal near its resonance by about 8. res_high_po
moves the RC product by about 2 % for 40 K, so the receiver should trim again after such a change
of temperature. The untrimmed loop still converts across the whole range.

The drawn first integrator is sized so that its extraction resonates with the second integrator at
every code. At tt the extracted integrator1 and the schematic integrator2 resonated within 0.13 %
of each other at codes 0, 12 and 31 (resonance bench, CI de5e8a1), and within 0.84 to 1.16 % at
the other corners (``signoff sim`` of the same bench), where the two schematics' own loading
already differs by about 1 %.

Performance
-----------

Each figure names its source. "Extracted" means the first integrator simulated from its extracted
layout (capacitance only) with every other block from its transistor schematic. "Schematic" means
every block from its schematic, with junction areas and estimated wire loads. "Model" means the
Python loop model with parameters from block simulations at the same corner. Devices are silent
in a transient, so every noise figure is an estimate from .noise. "CI de5e8a1" is
``signoff run`` in the clean-clone CI run of commit de5e8a1 (``.ci/run`` with an empty HOME),
whose cells, layout and configurations are those of this release. Untrimmed rows are at the
power-up code 12. "make trimmed on cc3fc90" is the trimmed conversion of ``make trimmed`` on
that commit, whose benches are those of de5e8a1, which runs outside CI; its bench read the code
in force as 31 at both corners through a fault in its decoding, while its logged levels give the
codes 1 and 27 that were loaded (design notes). The model's parameters come from
simulations of the extracted first integrator and the other blocks' schematics at the same
corner. An empty cell is a corner at which the row is not judged. The modulator transient is 2340
cycles with a −6 dBFS complex tone at
150 kHz through 1 kΩ per input, of which the last 2080 samples are taken.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 8 8 8 8 16 10

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source
     - Run
   * - integrator1_dc_gain (dB)
     - ≥ 55
     - 58.90
     - 60.16
     - 58.31
     - 58.71
     - 56.98
     - extracted
     - CI de5e8a1
   * - ota_ugf (MHz)
     - ≥ 20
     - 94.3
     - 70.6
     - 74.8
     - 120.8
     - 126.7
     - extracted
     - CI de5e8a1
   * - ota_dc_gain (dB)
     - ≥ 55
     - 58.60
     - 57.42
     - 58.18
     - 58.71
     - 59.28
     - extracted
     - CI de5e8a1
   * - ota_pm_differential (°)
     - ≥ 50
     - 82.8
     - 78.6
     - 82.2
     - 81.2
     - 83.2
     - schematic (copy of integrator1's network)
     - CI de5e8a1
   * - ota_pm_common_mode (°)
     - ≥ 50
     - 100.6
     - 105.0
     - 104.6
     - 98.1
     - 99.4
     - schematic (copy of integrator1's network)
     - CI de5e8a1
   * - bias_startup (µs)
     - ≤ 10
     - 0.00
     - 0.13
     - 0.00
     - 0.00
     - 0.00
     - schematic
     - CI de5e8a1
   * - excess_loop_delay_late (Ts)
     - ≤ 0.52
     - 0.507
     - 0.511
     - 0.509
     - 0.505
     - 0.504
     - schematic
     - CI de5e8a1
   * - excess_loop_delay_early (Ts)
     - ≥ 0.50
     - 0.506
     - 0.510
     - 0.508
     - 0.505
     - 0.504
     - schematic
     - CI de5e8a1
   * - quantizer_hold (edges)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic
     - CI de5e8a1
   * - quantizer_decisions
     - all right
     - yes
     - yes
     - yes
     - yes
     - yes
     - schematic
     - CI de5e8a1
   * - test_mode_if_error (%)
     - ≤ 4
     - 0.03
     - 0.40
     - 0.39
     - 0.86
     - 0.07
     - extracted
     - CI de5e8a1
   * - test_mode_sign (wrong runs)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - CI de5e8a1
   * - modulator_sndr_typical (dB)
     - ≥ 60
     - 70.77
     - 
     - 
     - 
     - 
     - extracted
     - CI de5e8a1
   * - modulator_stable (dB)
     - ≥ 50
     - 70.77
     - 65.81
     - 64.55
     - 64.64
     - 70.81
     - extracted
     - CI de5e8a1
   * - modulator_tone_side (dB)
     - ≥ 40
     - 50.32
     - 53.24
     - 49.59
     - 52.21
     - 48.48
     - extracted
     - CI de5e8a1
   * - dac_edge_spread (ps)
     - ≤ 10
     - 1.13
     - 1.07
     - 1.10
     - 1.47
     - 0.58
     - extracted
     - CI de5e8a1
   * - swing_first_integrator (V)
     - ≤ 0.7
     - 0.370
     - 0.278
     - 0.245
     - 0.640
     - 0.529
     - extracted
     - CI de5e8a1
   * - swing_second_integrator (V)
     - ≤ 0.8
     - 0.392
     - 0.323
     - 0.317
     - 0.653
     - 0.563
     - extracted
     - CI de5e8a1
   * - power (mW)
     - ≤ 6.5
     - 3.61
     - 
     - 
     - 
     - 
     - extracted
     - CI de5e8a1
   * - model_agreement (dB)
     - ≤ 3
     - 0.56
     - 0.05
     - 0.43
     - 0.23
     - 1.15
     - model against extracted
     - CI de5e8a1
   * - sndr_peak (dB)
     - ≥ 64
     - 73.94
     - 71.57
     - 69.52
     - 64.89
     - 70.35
     - model
     - CI de5e8a1
   * - dynamic_range (dB), stretch
     - ≥ 72
     - 75.83
     - 75.43
     - 76.07
     - 73.99
     - 74.34
     - model
     - CI de5e8a1
   * - trim_resonance_first (%)
     - ≤ 3
     - 0.81
     - 0.71
     - 0.46
     - 0.42
     - 0.35
     - extracted
     - CI de5e8a1
   * - trim_resonance_second (%)
     - ≤ 3
     - 0.75
     - 0.48
     - 0.13
     - 1.59
     - 1.28
     - extracted
     - CI de5e8a1
   * - trim_no_fail
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - CI de5e8a1
   * - trim_tracking (%)
     - ≤ 1 at tt
     - 0.13
     - –
     - –
     - –
     - –
     - extracted
     - CI de5e8a1
   * - sndr_peak_trimmed (dB)
     - ≥ 70
     - 73.94
     - 74.00
     - 73.38
     - 73.28
     - 73.30
     - model
     - CI de5e8a1
   * - dynamic range at the trimmed code (dB)
     - 
     - 75.83
     - 77.92
     - 77.02
     - 74.61
     - 73.13
     - model
     - CI de5e8a1
   * - modulator_trimmed_sndr (dB)
     - ≥ 70
     - 
     - 
     - 70.87
     - 67.31 (misses)
     - 
     - extracted
     - make trimmed on cc3fc90
   * - modulator_trimmed_tone_side (dB)
     - ≥ 40
     - 
     - 
     - 52.05
     - 47.95
     - 
     - extracted
     - make trimmed on cc3fc90
   * - image_rejection (dB)
     - ≥ 40
     - 50.0 (worst of 30 mismatch samples, 68.2 best)
     -
     -
     -
     -
     - model with the I/Q errors of extracted integrator1
     - CI de5e8a1

The stretch row dynamic_range gates nothing. Power is drawn from vdd, vrefp and vrefn together.

The noise rows give the first integrator's input-referred noise in band, both paths together,
against the allocations of the noise budget.

.. list-table::
   :header-rows: 1
   :widths: 22 10 8 8 8 8 8 16 10

   * - Estimate
     - Allocation
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source
     - Run
   * - thermal noise in band (dBFS)
     - ≤ −82
     - −82.19
     - −82.98
     - −80.29
     - −83.95
     - −81.27
     - extracted, .noise
     - CI de5e8a1
   * - flicker noise in band (dBFS)
     - ≤ −78
     - −95.46
     - −95.91
     - −94.59
     - −96.07
     - −94.67
     - extracted, .noise
     - CI de5e8a1
   * - white input noise (nV/√Hz)
     -
     - 173.7
     - 158.7
     - 216.3
     - 141.9
     - 193.2
     - extracted, .noise
     - CI de5e8a1

The model bench fits the loop model to AC sweeps of both integrators in place, and takes the
excess loop delay from a transient of the clock, a quantizer and its DAC. Its parameters at each
corner (model bench, CI de5e8a1) are below. The nominal loop has a1·Ts = 0.235, a2·Ts = 0.228,
k1 = 0.752, kd = 0.086, g·Ts = 0.00345 and c = 1 at a 100 kHz resonance.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - OTA gain in place (dB)
     - 58.60
     - 57.42
     - 58.18
     - 58.71
     - 59.28
   * - OTA unity-gain frequency in place (MHz)
     - 94.36
     - 70.62
     - 74.86
     - 120.79
     - 126.67
   * - a1·Ts
     - 0.23675
     - 0.19468
     - 0.17913
     - 0.31412
     - 0.28815
   * - DAC over input gain
     - 1.00001
     - 1.00000
     - 1.00001
     - 1.00001
     - 1.00001
   * - a2·Ts
     - 0.22891
     - 0.18769
     - 0.17197
     - 0.30653
     - 0.28076
   * - k1
     - 0.74674
     - 0.74753
     - 0.74898
     - 0.74392
     - 0.74424
   * - kd
     - 0.08974
     - 0.09173
     - 0.09186
     - 0.08756
     - 0.08762
   * - g·Ts
     - 0.003485
     - 0.002873
     - 0.002636
     - 0.004628
     - 0.004242
   * - compensation c
     - 1.0059
     - 1.0051
     - 1.0029
     - 1.0096
     - 1.0092
   * - resonance of integrator1 (kHz)
     - 100.909
     - 83.177
     - 76.384
     - 133.940
     - 122.865
   * - resonance of integrator2 (kHz)
     - 100.453
     - 82.356
     - 75.458
     - 134.519
     - 123.204
   * - loss of integrator1 (krad/s)
     - 11.026
     - 10.060
     - 8.630
     - 14.382
     - 12.459
   * - loss of integrator2 (krad/s)
     - 4.016
     - 3.711
     - 3.171
     - 5.341
     - 4.630
   * - cross capacitance of integrator1 (% of C1)
     - −1.774
     - −1.845
     - −1.802
     - −1.660
     - −1.636
   * - OTA lag, integrator1 (ns)
     - 5.561
     - 6.968
     - 6.800
     - 4.494
     - 4.375
   * - OTA lag, integrator2 (ns)
     - 5.716
     - 7.453
     - 6.943
     - 4.622
     - 4.391
   * - excess loop delay (Ts)
     - 0.5082
     - 0.5123
     - 0.5119
     - 0.5059
     - 0.5064
   * - fit error, rms (%)
     - 0.73
     - 0.85
     - 0.74
     - 0.69
     - 0.67
   * - thermal noise (dBFS, estimate)
     - −82.19
     - −82.98
     - −80.29
     - −83.95
     - −81.27
   * - flicker noise (dBFS, estimate)
     - −95.46
     - −95.91
     - −94.59
     - −96.07
     - −94.67
   * - trim code from the logic's law
     - 12
     - 4
     - 1
     - 27
     - 22
   * - integrator1 at that code (kHz)
     - 100.809
     - 100.707
     - 100.464
     - 100.421
     - 100.346
   * - integrator2 at that code (kHz)
     - 100.747
     - 100.478
     - 100.127
     - 101.588
     - 101.278

The test logic is judged once, with the flow's own slow and fast corners and a 5 % derate.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 22 20

   * - Row
     - Limit
     - Figure
     - Source
     - Run
   * - logic_bench (failed checks)
     - 0
     - 0
     - Icarus
     - CI de5e8a1
   * - logic_reset (unknown outputs)
     - 0
     - 0
     - Icarus
     - CI de5e8a1
   * - flow_setup_slow (ns)
     - ≥ 0
     - 31.931
     - OpenROAD flow
     - CI de5e8a1
   * - flow_hold_slow (ns)
     - ≥ 0
     - 0.348
     - OpenROAD flow
     - CI de5e8a1
   * - flow_setup_fast (ns)
     - ≥ 0
     - 34.272
     - OpenROAD flow
     - CI de5e8a1
   * - flow_hold_fast (ns)
     - ≥ 0
     - 0.148
     - OpenROAD flow
     - CI de5e8a1
   * - flow_routed (violations)
     - 0
     - 0
     - OpenROAD flow
     - CI de5e8a1

The drawn first integrator is 366.6 × 686.5 µm (0.252 mm²) and passes DRC and LVS (CI de5e8a1).

Curves
------

.. figure:: ntf_stf.png

   NTF and STF of the nominal loop model with and without the compensation resistors R_S1, over
   ±1.5 MHz and zoomed on the band (model).

.. figure:: sndr_vs_level.png

   In-band SNDR against input level on the model at ff_cold, the corner with the lowest peak, at
   two seeds with the peak of each marked, untrimmed (model, CI de5e8a1).

.. figure:: test_mode_count.png

   Test-mode count against the RC product of each corner, with the ideal 2·fs/f_res and the
   error of each estimate (extracted, CI de5e8a1).

.. figure:: modulator_spectrum_tt.png

   Output spectrum at tt with a −6 dBFS tone at 150 kHz, 2080 samples (extracted, CI de5e8a1).

.. figure:: integrator1_layout.png

   Layout of the first complex integrator, drawn from the GDS of ``make layout``.

The first three are drawn by ``python3 doc/plots.py`` with the subcommands ``ntf-stf``,
``sndr-level CSV`` (the model bench's ``sndr_vs_level.csv``) and ``test-mode SPEC_FOLDER``
(signoff's ``spec`` folder of a whole run).
