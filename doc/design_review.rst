Design review
=============

The plan was reviewed before design work started, by working concrete cases through it and
recomputing its budgets. A second reading of the plan against the specification added four more
cases (R1 to R4). Each row gives the failing case, its severity, the fix taken, and the test or run
of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a1·Ts = 0.5, a2·Ts = 0.333 and k1 = 0.5 the ideal peak SQNR fell to 60 to 62 dB at
       ff_cold (RC 0.73, delay 0.08 Ts), because the loop loses damping as k1·a1/(a1·a2) falls
       with the RC product. A 0.12 Ts delay alone cost 4 to 5 dB at tt.
     - high
     - Coefficients remapped over RC 0.73 to 1.33 and delay 0.08 to 0.17 Ts (a1·Ts near 0.35,
       k1/(a2·Ts) near 3), with a direct DAC capacitor Cd into the second virtual ground for the
       delay. ff_cold is the design corner for SQNR and swing.
     - ``make loop`` (worst ideal peak SQNR and swing over the grid); row sndr_peak on the model
       bench
   * - 2
     - The first integrator swung 1.1 to 2.6 V differential and the second up to 6 V, against
       ±0.6 V planned. Clipped at the OTA's range the -6 dBFS SQNR at tt fell from 67 to 50 dB.
     - high
     - Swing budgets of ±0.7 V (first) and ±0.8 V (second) over the whole grid. The loop script
       rescales the integrators to meet them, which a 1-bit quantizer does not notice.
     - ``make loop``; rows swing_first_integrator and swing_second_integrator of the modulator
       bench at every corner
   * - 3
     - The test mux sat ahead of the retiming flip-flop, so in test mode the logic read back its
       own alternating DAC bit, never saw a fifth flip and timed out.
     - high
     - The retiming flip-flop takes the SR latch alone and gives dout in every mode. The mux
       follows it and drives only the DAC switches.
     - test_mode bench at every corner (the logic counts from dout)
   * - 4
     - Releasing the first integrator into alternating DACs and then slipping one bit flips the I
       comparator at once, so the count spanned 1.6 to 1.9 periods and the sign followed the Q
       DAC's phase. A stuck comparator left both done and timeout low.
     - high
     - Flips are ignored for 10 cycles after the slip, the count runs from the next I flip to the
       fourth after it, and a timeout counter runs from the slip.
     - test_mode bench at every corner; the logic's own Icarus bench (logic_bench)
   * - 5
     - A 150 kHz tone in 2048 samples falls on bin 23.63, and Hann leakage capped the measured
       SNDR at 35 to 43 dB whatever the circuit did.
     - high
     - A record of 2080 samples (24 tone cycles) after 260 settling cycles (520 before the trim
       made the transient dearer), Hann window, ±2 bins around the tone.
     - ``tests/test_spectrum.py`` (coherent and non-coherent tones of known SNR); modulator bench
   * - 6
     - Two runs of a 1-bit loop diverge within a few cycles, so the in-band SNR of one record
       scatters by 1 to 3 dB and a 3 dB agreement row would fail often with a perfect model.
     - high
     - Both sides use a fit of the shaped-noise law within ±1 MHz of the IF, integrated over the
       band, and the model's figure is the mean of 16 runs. The law has the corner's two split
       zeros and each bin is weighted by the previous round's fit (design notes).
     - estimator in ``measure/spectrum.py`` with its tests (16 records of known noise); row
       model_agreement of the modulator bench
   * - 7
     - The 2.5 mS OTA put its unity-gain frequency near 265 MHz, the in-place loop crossed at 140
       to 160 MHz, and a folding pole at 90 MHz left 18 to 33° of phase margin.
     - high
     - A compensation MIM at each OTA output brings the loop crossover to 40 to 60 MHz, and the
       folding pole is budgeted at three times that crossover.
     - ota_loops and ota_gain benches at every corner
   * - 8
     - The 2600-cycle transient costs about 25 minutes a corner, so a planted fault that reruns it
       at five corners would break the CI time limit.
     - medium
     - The record stays at 2080 samples (in a transient of 2340 cycles since the trim), its CPU
       time is recorded, and faults aim at block benches and the model.
     - the bias fault aims at bias_startup; CI wall time and transient CPU time in the README
   * - 9
     - The power line added up to 4.3 mW, not the 4.9 mW written.
     - low
     - Corrected to 4.3 mW.
     - row power at tt
   * - R1
     - The model agreement row cannot see excess in-band noise. At ff_cold a flat floor of
       -62 dBFS from folded OTA distortion lifts only about 40 of the 320 fitted bins, so a fit of
       the shaped law alone moves by about 1 dB while the true disagreement is 11 dB.
     - high
     - The estimator fits the shaped law plus a flat floor, so an in-band floor is kept in the
       figure.
     - ``tests/test_spectrum.py`` (a record with a known in-band floor); row model_agreement
   * - R2
     - Splitting the NTF zeros to IF ± 58 kHz needs R·C1 = 23.5 µs, so about 33 MΩ of
       res_high_po per path. Its distributed capacitance passes almost no current at 100 kHz, so
       the zeros would stay together.
     - medium
     - Zero splitting, if it is needed, uses a T network per path (for example 1 MΩ, 1 MΩ and
       about 64 kΩ between the differential midpoints), with its noise, loading and area in the
       budgets and in the first integrator's layout.
     - the T networks in integrator1 and its layout; their loading in the model bench's fit and
       their noise in its .noise analysis (design notes)
   * - R3
     - With quiet inputs and a few millivolts of OTA offset (multiplied by about 15 at the first
       integrator's output) the ringing no longer encloses zero. The next Q flip then goes the
       wrong way and if_negative is set for a positive IF, while the count stays right.
     - high
     - The sign is taken from the order of the midpoints of the I and Q low intervals, which an
       offset does not move.
     - row test_mode_sign of the test_mode bench, with an input offset of either sign
   * - R4
     - Integrating from the fourth bin hides the noise beside DC. With both zeros at 100 kHz
       bins 0 to 2 hold 32 % of the in-band noise (1.7 dB), and about half at ff_cold.
     - medium
     - The window-weighted mean is subtracted before the transform, the band is integrated from
       0 to +200 kHz, and the offset is reported on its own.
     - ``tests/test_spectrum.py`` (noise beside DC counts; offset removed and reported)

Second review
-------------

The first whole transistor modulator was reviewed with its transients run again, and the change to
half-period retiming was reviewed before it was built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The DAC was timed by a delayed clock made from two RC ramps crossing inverter thresholds.
       The simulator placed those edges by its time step (0.45 ns rms, a floor near 51 dB at
       -6 dBFS), and at the fast corners the retiming slave flipped on the slow falling edge.
       The transients read 48.9 dB at tt, 26.7 dB at ss_cold and 32.6 dB at ff_hot.
     - high
     - The retiming flip-flop takes the falling edge of the clock, so the DAC switches half a
       period after the decision (0.45 to 0.57 Ts over duty cycle and corners), timed by a
       clock edge through a few gates. The delay line is removed and the loop remapped.
     - modulator bench at every corner, with its row dac_edge_spread; quantizer bench rows
       excess_loop_delay_late and excess_loop_delay_early
   * - 11
     - CI took 6,618 of its 7,200 s, with up to fifteen ngspice runs on eight cores and the
       test-mode transients integrated with Gear's method.
     - high
     - No more ngspice runs at once than cores, every transient trapezoidal, CPU minutes of
       each bench in the README.
     - CI wall time in the README
   * - 12
     - With the test bits switching just after the rising edge, the comparator samples just
       before each test DAC edge, where the first integrator's ripple and the Cd step add up.
       At ss_hot 15 mV of comparator offset set timeout (model).
     - high
     - The test bits are retimed on the falling edge in their own flip-flop ahead of the mux.
     - test_mode bench with comparator offsets of ±20 mV at ss_cold and ss_hot
   * - 13
     - With sharp DAC edges a trial still read 58.5 dB at tt and ff_hot against 67.3 dB at
       ss_cold, so about 10 dB of in-band error was not explained by the edge.
     - high
     - The decisions are checked against the sign of y2 in the transient, and one corner is run
       with Gear's method to separate numerical error from the circuit (design notes).
     - ``make modulator-diag``; row modulator_sndr_typical
   * - 14
     - The remapped unsplit loop's worst ideal peak SQNR was 65.7 to 66.0 dB, which left under
       1 dB for circuit errors after the noise allocations.
     - high
     - The NTF zeros are split to IF ± 58 kHz by a T network per path from the second
       integrator's output into the first integrator, and the DAC-edge budget is 10 ps rms.
     - ``make loop`` (worst ideal peak SQNR over the grid); row sndr_peak on the model bench
   * - 15
     - The loop script took swings at the clock edges, while with the DAC switching mid-cycle the
       integrators peak between samples (0.60 V at the edges against 0.70 V at the peak).
     - medium
     - The loop script evaluates the states on 16 sub-steps a cycle and scales to the true peak.
     - ``make loop``; swing rows of the modulator bench, measured over every timepoint
   * - 16
     - The run-time budget of 0.5 s a cycle did not match the 1.23 s recorded, and the ten
       test-mode transients of 30 to 50 minutes alone exceeded CI's time.
     - medium
     - The test-mode transients are trapezoidal and stop at done or timeout, and the README sums
       the CPU minutes of the CI run.
     - CI wall time in the README
   * - 17
     - The retiming slave closes on the rising edge while its master opens and the comparator
       starts to resolve, a hold race of tens of picoseconds.
     - medium
     - The flip-flop's clocks follow clk_b through one matched stage, so the slave closes within
       one gate of the edge while a decision needs the comparator's regeneration and several
       gates to reach it.
     - row quantizer_hold of the quantizer bench (300 mV input, no DAC edge after a rising
       edge) at every corner

RC trim
-------

The RC trim was reviewed the same way before it was built, with the figures of the landed
modulator and the kit's MIM model.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - One code serves both integrators, but the drawn integrator1 rang 6 % below the schematic
       integrator2 at every corner (94.35 against 100.27 kHz at tt), because only integrator1
       carries the extracted metal4-to-metal3 overlap. Centring integrator1 left integrator2 at
       105.6 to 107.3 kHz.
     - high
     - C1 is drawn smaller, so that the extracted integrator1 resonates with the schematic
       integrator2 at every code.
     - rows trim_resonance_first and trim_resonance_second of the test-mode bench at every
       corner; row trim_tracking of the resonance bench (codes 0, 12 and 31)
   * - 19
     - A bank of 0.76 to 1.38 C could not reach the drawn integrator1 at ss_hot (71.45 kHz needs
       0.714 C), so the code clamped at 0 and trim_fail was set at a locked corner.
     - high
     - A fixed part of 33 units of C/45 and a 5-bit code: 0.733 to 1.422 C in 2.2 % steps, with
       the power-up code 12 at exactly C.
     - trim rows at every corner; ``make crossed``
   * - 20
     - A signal at the input during a measurement moves the count: a -6 dBFS tone at 150 kHz
       takes it to about 173 and the code to 31, and a -40 dBFS channel at 300 kHz moves it by up
       to 1.6 %.
     - high
     - The inputs are muted to below -63 dBFS within 50 kHz of the resonance during the test
       mode and the trim (datasheet), and every bench starts its tone after the code is in force.
     - test-mode bench (quiet inputs); modulator_trimmed bench, whose tone starts after trim_load
   * - 21
     - Small binary cells of 1.8 to 2.5 µm gain or lose 18 to 19 % at the capacitor corners
       against 12 to 13 % for the old units, which widened integrator2's untrimmed RC range to
       0.67 to 1.40.
     - medium
     - The fixed part and the two largest bits are large squares, and only the three smallest
       bits are small cells.
     - ``make loop`` over the untrimmed range; untrimmed rows at every corner
   * - 22
     - A slow code in force (a stored 31, or a clamped 31) put the resonance at 51.8 kHz at ss_hot,
       past the 511-cycle timeout, and a count of 0 would have given code 31 again.
     - medium
     - Every trim starts from the power-up code, and a timeout or a last count more than 3 % from
       260 sets trim_fail and restores the power-up code.
     - logic bench cases for a timeout, a clamped code and a stored 31; test-mode bench with the
       trim at ss_hot
