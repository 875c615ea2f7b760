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
     - Differential I and Q inputs into R_in (325 kΩ at tt) at a virtual ground. Common mode
       VDD/2 ± 50 mV. Muted to below -63 dBFS within 50 kHz of the resonance while the test mode
       or the trim runs.
   * - vrefp, vrefn
     - input
     - DAC references, VDD/2 + 0.5 V and VDD/2 − 0.5 V, from a low-impedance buffer (20 Ω in
       the testbenches). Their difference sets full scale.
   * - clk_in
     - input
     - 13 MHz clock, duty cycle 45 to 55 %, jitter at most 20 ps rms.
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
The testbenches discard the first 520 cycles (40 µs) before they take a spectrum.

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
±20 mV of comparator offset against it. The counts of the CI run of commit d62ee42 (integrator1
extracted) are below, and every run gave done with if_negative low.

.. list-table::
   :header-rows: 1
   :widths: 12 16 22 20 14 16

   * - Corner
     - Resonance (kHz)
     - Counts
     - Estimate (kHz)
     - Worst error (%)
     - done after test_en (µs)
   * - tt
     - 94.20
     - 278, 276
     - 93.525, 94.203
     - 0.71
     - 24.8 to 25.6
   * - ss_cold
     - 77.76
     - 336, 334, 334, 336
     - 77.381, 77.844
     - 0.49
     - 29.1 to 30.8
   * - ss_hot
     - 71.34
     - 364, 364, 366, 364
     - 71.038, 71.429
     - 0.42
     - 31.6 to 33.4
   * - ff_cold
     - 124.98
     - 208, 208
     - 125.000
     - 0.01
     - 19.3 to 19.8
   * - ff_hot
     - 114.59
     - 228, 228
     - 114.035
     - 0.49
     - 20.8 to 21.4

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
every code. At tt the extracted integrator1 and the schematic integrator2 resonated within 0.15 %
of each other at codes 0 to 31 (resonance bench, run by hand on this layout).

Performance
-----------

Each figure names its source. "Extracted" means the first integrator simulated from its extracted
layout (capacitance only) with every other block from its transistor schematic. "Schematic" means
every block from its schematic, with junction areas and estimated wire loads. "Model" means the
Python loop model with parameters from block simulations at the same corner. Devices are silent
in a transient, so every noise figure is an estimate from .noise. "CI d62ee42" is
``signoff run`` in the clean-clone CI run of commit d62ee42, whose cells and layout are those of
this release and whose benches differ only in how their code is arranged. The model's parameters come from simulations of
the extracted first integrator and the other blocks' schematics at the same corner. An empty cell
is a corner at which the row is not judged. The modulator transient is 2600 cycles with a −6 dBFS complex tone at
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
   * - ota_ugf (MHz)
     - ≥ 20
     - 107.3
     - 77.2
     - 82.9
     - 141.5
     - 146.7
     - extracted
     - CI d62ee42
   * - ota_dc_gain (dB)
     - ≥ 55
     - 58.05
     - 56.87
     - 57.66
     - 58.16
     - 58.76
     - extracted
     - CI d62ee42
   * - integrator1_dc_gain (dB)
     - ≥ 55
     - 58.30
     - 59.59
     - 57.75
     - 58.12
     - 56.39
     - extracted
     - CI d62ee42
   * - ota_pm_differential (°)
     - ≥ 50
     - 80.1
     - 79.7
     - 81.3
     - 79.3
     - 80.8
     - schematic (copy of integrator1's network)
     - CI d62ee42
   * - ota_pm_common_mode (°)
     - ≥ 50
     - 88.6
     - 90.5
     - 91.8
     - 86.2
     - 87.2
     - schematic (copy of integrator1's network)
     - CI d62ee42
   * - bias_startup (µs)
     - ≤ 10
     - 0
     - 0.13
     - 0
     - 0
     - 0
     - schematic
     - CI d62ee42
   * - test_mode_if_error (%)
     - ≤ 4
     - 0.71
     - 0.49
     - 0.43
     - 0.02
     - 0.49
     - extracted
     - CI d62ee42
   * - test_mode_sign (wrong runs)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - CI d62ee42
   * - excess_loop_delay_late (Ts)
     - ≤ 0.52
     - 0.507
     - 0.511
     - 0.509
     - 0.505
     - 0.504
     - schematic
     - CI d62ee42
   * - excess_loop_delay_early (Ts)
     - ≥ 0.50
     - 0.506
     - 0.510
     - 0.508
     - 0.505
     - 0.504
     - schematic
     - CI d62ee42
   * - quantizer_hold (edges)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - schematic
     - CI d62ee42
   * - quantizer_decisions
     - all right
     - yes
     - yes
     - yes
     - yes
     - yes
     - schematic
     - CI d62ee42
   * - modulator_sndr_typical (dB)
     - ≥ 60
     - 73.5
     -
     -
     -
     -
     - extracted
     - CI d62ee42
   * - modulator_stable (dB)
     - ≥ 50
     - 73.5
     - 66.4
     - 67.3
     - 67.7
     - 74.8
     - extracted
     - CI d62ee42
   * - modulator_tone_side (dB)
     - ≥ 40
     - 53.2
     - 49.1
     - 48.4
     - 47.7
     - 52.5
     - extracted
     - CI d62ee42
   * - dac_edge_spread (ps rms)
     - ≤ 10
     - 1.12
     - 1.02
     - 1.08
     - 1.54
     - 0.49
     - extracted
     - CI d62ee42
   * - swing_first_integrator (V)
     - ≤ 0.7
     - 0.33
     - 0.26
     - 0.25
     - 0.55
     - 0.46
     - extracted
     - CI d62ee42
   * - swing_second_integrator (V)
     - ≤ 0.8
     - 0.36
     - 0.32
     - 0.31
     - 0.59
     - 0.51
     - extracted
     - CI d62ee42
   * - power (mW)
     - ≤ 6.5
     - 3.61
     -
     -
     -
     -
     - extracted
     - CI d62ee42
   * - sndr_peak (dB)
     - ≥ 64
     - 73.42
     - 71.21
     - 69.15
     - 68.12
     - 71.59
     - model
     - CI d62ee42
   * - dynamic_range (dB), stretch
     - ≥ 72
     - 77.23
     - 76.77
     - 72.09
     - 75.16
     - 73.07
     - model
     - CI d62ee42
   * - model_agreement (dB)
     - ≤ 3
     - 0.19
     - 0.02
     - 0.35
     - 0.13
     - 0.06
     - model against extracted
     - CI d62ee42
   * - image_rejection (dB)
     - ≥ 40
     - 50.4 (worst of 30 mismatch samples, 68.2 best)
     -
     -
     -
     -
     - model with the I/Q errors of extracted integrator1
     - CI d62ee42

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
     - −80.80
     - −81.58
     - −78.89
     - −82.56
     - −79.87
     - extracted, .noise
     - CI d62ee42
   * - flicker noise in band (dBFS)
     - ≤ −78
     - −95.50
     - −95.95
     - −94.64
     - −96.10
     - −94.70
     - extracted, .noise
     - CI d62ee42
   * - white input noise (nV/√Hz)
     -
     - 204.0
     - 186.4
     - 254.2
     - 166.6
     - 227.0
     - extracted, .noise
     - CI d62ee42

The model bench fits the loop model to AC sweeps of both integrators in place, and takes the
excess loop delay from a transient of the clock, a quantizer and its DAC. Its parameters at each
corner (model bench, CI d62ee42) are below. The nominal loop has a1·Ts = 0.235, a2·Ts = 0.228,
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
     - 58.05
     - 56.87
     - 57.66
     - 58.16
     - 58.76
   * - OTA unity-gain frequency in place (MHz)
     - 107.32
     - 77.22
     - 82.92
     - 141.48
     - 146.71
   * - a1·Ts
     - 0.22137
     - 0.18284
     - 0.16774
     - 0.29358
     - 0.26918
   * - DAC over input gain
     - 1.00002
     - 1.00002
     - 1.00003
     - 1.00001
     - 1.00001
   * - a2·Ts
     - 0.22850
     - 0.18907
     - 0.17321
     - 0.30319
     - 0.27768
   * - k1
     - 0.74864
     - 0.74999
     - 0.75022
     - 0.74692
     - 0.74719
   * - kd
     - 0.08925
     - 0.09171
     - 0.09178
     - 0.08670
     - 0.08675
   * - g·Ts
     - 0.003259
     - 0.002689
     - 0.002466
     - 0.004326
     - 0.003963
   * - compensation c
     - 1.0033
     - 1.0017
     - 1.0013
     - 1.0055
     - 1.0052
   * - resonance of integrator1 (kHz)
     - 94.345
     - 77.867
     - 71.448
     - 125.178
     - 114.766
   * - resonance of integrator2 (kHz)
     - 100.267
     - 82.965
     - 76.005
     - 133.050
     - 121.846
   * - loss of integrator1 (krad/s)
     - 11.673
     - 10.859
     - 9.142
     - 15.267
     - 13.310
   * - loss of integrator2 (krad/s)
     - 3.449
     - 3.233
     - 2.773
     - 4.550
     - 3.981
   * - cross capacitance of integrator1 (% of C1)
     - −2.919
     - −3.114
     - −3.000
     - −2.774
     - −2.789
   * - OTA lag, integrator1 (ns)
     - 5.561
     - 7.179
     - 6.863
     - 4.472
     - 4.387
   * - OTA lag, integrator2 (ns)
     - 4.718
     - 6.334
     - 5.798
     - 3.787
     - 3.604
   * - excess loop delay (Ts)
     - 0.5082
     - 0.5123
     - 0.5119
     - 0.5059
     - 0.5064
   * - fit error, rms (%)
     - 1.22
     - 1.42
     - 1.37
     - 1.10
     - 1.11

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
     - CI d62ee42
   * - logic_reset (unknown outputs)
     - 0
     - 0
     - Icarus
     - CI d62ee42
   * - flow_setup_slow (ns)
     - ≥ 0
     - 32.00
     - OpenROAD flow
     - CI d62ee42
   * - flow_hold_slow (ns)
     - ≥ 0
     - 0.559
     - OpenROAD flow
     - CI d62ee42
   * - flow_setup_fast (ns)
     - ≥ 0
     - 34.29
     - OpenROAD flow
     - CI d62ee42
   * - flow_hold_fast (ns)
     - ≥ 0
     - 0.156
     - OpenROAD flow
     - CI d62ee42
   * - flow_routed (violations)
     - 0
     - 0
     - OpenROAD flow
     - CI d62ee42

The drawn first integrator is 309.9 × 623.2 µm and passes DRC and LVS (CI d62ee42).

Curves
------

.. figure:: ntf_stf.png

   NTF and STF of the nominal loop model with and without the compensation resistors R_S1, over
   ±1.5 MHz and zoomed on the band (model).

.. figure:: sndr_vs_level.png

   In-band SNDR against input level on the model at ff_cold, the corner with the lowest peak, at
   two seeds with the peak of each marked (model, CI d62ee42).

.. figure:: test_mode_count.png

   Test-mode count against the RC product of each corner, with the ideal 2·fs/f_res and the
   error of each estimate (extracted, CI d62ee42).

.. figure:: modulator_spectrum_tt.png

   Output spectrum at tt with a −6 dBFS tone at 150 kHz, 2080 samples (extracted, CI d62ee42).

.. figure:: integrator1_layout.png

   Layout of the first complex integrator, drawn from the GDS of ``make layout``.

The first three are drawn by ``python3 doc/plots.py`` with the subcommands ``ntf-stf``,
``sndr-level CSV`` (the model bench's ``sndr_vs_level.csv``) and ``test-mode SPEC_FOLDER``
(signoff's ``spec`` folder of a whole run).
