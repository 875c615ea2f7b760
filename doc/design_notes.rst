Design notes
============

Each note records a design failure met while building the circuit, with its cause and the fix.
Figures are from the schematic unless a note says otherwise.

OTA input pair
--------------

A pfet or pfet_lvt input pair was tried first for its lower flicker noise. At ss, 1.62 V and
-40 °C its \|Vgs\| of 0.7 to 1.2 V puts the common source above 1.5 V with the inputs at 0.81 V,
which leaves the tail no headroom. The pair is nfet_01v8_lvt (W 168 µm, L 1 µm), which leaves the
tail about 0.19 V.

Folding current sources
-----------------------

The first pfet cascode bias left the folding sources only 0.14 V of Vds at tt, at their Vdsat.
The bias diode was narrowed from 2.5 to 1.2 µm, which gives them about 0.2 V.

Common-mode sensing at large swing
----------------------------------

Plain nfet sensing pairs in the CMFB saturate near ±0.15 V of differential output, and the output
common mode fell to 0.52 V at large swing. Degeneration resistors (30 kΩ) between the split tails
widen the range, but nfet pairs still cannot sense outputs below about 0.55 V at ss_cold. The
modulator keeps its first integrator within ±0.7 V differential, where the common mode holds at
0.75 V. A complementary sensing stage is the fix if wider swing is needed.

Sign of the compensation resistors
----------------------------------

The first wiring of R_S1 in integrator2 fed the other path's first-integrator output with the same
rotation as the cross-coupling resistor R_C2. The compensation must turn the other way
(-j·k1·ωc·Y1), so that the zero that Ck1 adds moves from DC to the IF. It was found by deriving
the I and Q equations again before the first transient. R_S1 now feeds y1_q into the I path with the sign of R2, and
y1_i into the Q path with the opposite sign.

Late clock delay over corners
-----------------------------

An inverter chain into a MIM load was tried first for clk_late. Inverter delay into a fixed load
moves by more than 2:1 between ss_cold and ff_hot, wider than the 6 to 12 ns window of the loop
delay. The delay now comes from two res_high_po and MIM stages (about 47 kΩ and 98 fF each), one
rising and one falling at the next inverter, so the switching threshold cancels to first order and
what is left is the RC corner spread of about 1.83:1.

Threshold inverters at ss_cold
------------------------------

With standard-Vt devices the inverters that square the RC ramps were very slow at ss_cold, because
the sum of the nfet and pfet thresholds is about 1.75 V there, above the 1.62 V supply. These
inverters use lvt devices.

Comparator kick-back through the latch
--------------------------------------

With the NAND latch straight on the comparator outputs, a 1 mV decision came out wrong at tt. The
latch's gate load depends on its state, and the imbalance kicked about 3 mV back onto the inputs in
the wrong direction. Matched inverters now isolate the comparator outputs from the latch.

Feedback DAC switch balance
---------------------------

Each reference passes mostly through one device of its transmission gate (the pfet for vrefp, the
nfet for vrefn). The pfet_01v8's 0.96 V threshold at ss_cold left too little drive, so the pfet is
lvt at L 0.35 µm and the nfet width was set to match it. The worst switch went from 826 to 652 Ω at
ss_hot.

Bias start-up when hot
----------------------

Below threshold the beta multiplier's loop gain is its mirror ratio (4), so its zero-current state
is unstable when leakage is high. With the start-up circuit disconnected it still starts at ss_hot
(3.4 µs) and ff_hot, so the start-up circuit matters at tt and at cold, and the planted start-up
fault is caught at those corners. An early check of the zero-current state was run at t = 0 of the
supply ramp, where VDD is 0 V, and proved nothing. It was repeated with a DC supply.

Logic bench on Icarus 13
------------------------

``$isunknown`` on a concatenation always returns 1 in Icarus 13, so the reset check failed on
known outputs. The bench reduces the outputs with XOR and tests the result for X instead.

Event-driven logic in the transient
-----------------------------------

With the test logic in d_cosim the modulator transient took about three times the timepoints of the
analog circuit alone, and a run with a single idle event-driven instance (a digital source into a
buffer) was just as slow. The log shows the cause: ngspice reduces trtol from 7 to 1 wherever an
XSPICE 'A' device is present. The option xtrtol = 7 keeps the usual truncation tolerance, and the
timepoints fell to those of the analog circuit alone. A tolerance of reltol = 1e-4 had also been
set for every run, and made the transient a further three times slower. The benches use ngspice's
default tolerances.

With xtrtol = 7 alone the test-mode transient at tt counted 132 and 78 cycles in place of about
260. The saved waveforms showed the retiming flip-flop's master and the comparator's decision
flipping at clock edges where the inputs gave no reason. The nodes of those latches hold only a few
femtocoulombs, below the truncation check's default charge floor (chgtol = 10 fC) times trtol, so a
step that jumped to the other state of a latch was accepted. With chgtol = 1 fC no flip-flop error
and one comparator decision within 8 mV of zero were left in the same run, for 1.5 times the
timepoints. The benches run with xtrtol = 7 and chgtol = 1 fC.

Retiming flip-flop overwritten by its slave
-------------------------------------------

In the test-mode transient at tt about one decision in ten reached dout with the wrong sign, while
the SR latch held the right one. The master's keeper was fed from master_b, which also drove the
slave's transmission gate. When the gate opened on a slave that held the other value, charge
sharing pulled master_b towards mid-rail, the keeper inverter followed, and the keeper, already on,
overwrote the master. The slave now has its own driver from the master node, so the master's
keeper loop sees only gate loads.

Comparator dither in the test count
-----------------------------------

With the first test logic the transistor test mode counted 154 cycles at ss_cold and 70 at ff_hot
in place of about 314 and 214, and read the wrong IF sign at ss_cold and ss_hot. The sampled
comparators dithered for a sample or two near the slow zero crossings of the ringing, and every
isolated wrong sample added two flips, so four flips spanned one period or less. A flip now counts
only when two samples in a row disagree with the held level. The logic's own bench has comparators
that dither near each crossing, which the first logic fails (158 cycles in place of 317).

First whole-modulator transients
--------------------------------

The first 2600-cycle transients read an in-band SNDR of 51.9 dB at tt and 38.5 dB at ss_hot, against
about 68 dB for the ideal loop at -6 dBFS, with the tone on the right side (53.3 and 43.0 dB over its
mirror). The cause is not analysed yet. The deck's swing measures named differential vectors
(v(xdut.y1_i_p,xdut.y1_i_n)) that the deck does not save, so ngspice reported 'no such vector' and
the swings of these runs are not known. That error also voided the bench's runs in signoff. The
differential outputs are now formed by behavioural probes in the testbench, which only sense the
integrator outputs, and the probes' outputs are saved and measured.

Modulator transient run twice
-----------------------------

In batch mode ngspice runs the deck's .tran line once more after the .control block, whose own
run command had already done the transient. Every modulator run therefore simulated 2600 cycles
twice, and the second pass started a d_cosim instance whose Icarus simulation could not be
restarted ('This VVP simulation has already run and can not be reused'). In one 40-cycle run at tt
the second pass then hung in the co-simulator's thread handshake with no CPU time, and a run that
hangs is held until the bench's time limit. This is the likely cause of the CI run that did not
finish within its two hours. The .control block now ends with quit, and each run does the
transient once.

In-band floor from the timing of the DAC edges
----------------------------------------------

The first transients with the swing probes fixed still read about 49 dB at tt over a 1040-sample
record. Out of band their spectrum follows the ideal loop's, but in band it stays flat near
-65 dBFS per bin where the ideal loop's notch falls below -100 dBFS. A least-squares fit of the
first integrator's update from one cycle to the next (its state, the two DAC bits and the input)
left a white residual of 1.3 % of the DAC step, which is the floor seen in band. The DAC edges of
the retimed decisions came 0.45 ns (rms) apart from cycle to cycle, and a timing error of that size
on every transition gives about that residual.

The spread is numerical. Tighter truncation control (trtol 2, or reltol 3e-4) doubled the timepoints
and left it at 0.49 ns in the whole modulator. A clock and quantizer deck without the co-simulated
logic shows 0.2 ns on clk_late and 0.39 ns on dout at the project's tolerances, and under 2 ps at
reltol 2e-4. Breakpoints every 0.02 Ts across the window where the DACs switch at any corner bring
the spread to 0.06 ns and the residual to 0.18 %, for 47 % more timepoints (98 to 144 per cycle).
The modulator deck carries these breakpoints as sources that drive only a resistor each.

Retiming slave latch flipped at clk_late's falling edge
-------------------------------------------------------

At ff_hot the test-mode transient with +6 mV of offset counted 70 cycles in place of about 214.
After the release 73 of 521 I decisions and 69 of 521 Q decisions reached dout with the wrong sign,
some with 0.38 V at the comparator input, while the SR latch held the right one. Each error was made
by the slave latch of the retiming flip-flop at the falling edge of clk_late, where it should hold.
clk_late fell in two steps of 0.9 and 0.6 ns, and within the second step the slave node fell from
1.97 to 0.16 V while latch_q stayed low, and then alternated in sign from one timepoint to the
next, which is the ringing of trapezoidal integration over too long a step. The edge itself lasts
about 0.15 ns. With a 0.1 ns maximum step the slave moved by at most 0.12 V and no decision was
wrong, so the error is numerical. In the modulator transient the same flips showed at ff_hot as DAC
edges half a cycle early (2 in 160 cycles with breakpoints at the rising edge only).

A clock cell that ended clk_late's high phase with clk's falling edge (a NAND in place of the second
sharpening inverter) was tried, so that the slave would close on a sharp edge of the input clock
where the source's own breakpoints keep the steps short. It removed the flips in the modulator at
ff_hot and kept the loop delay (0.085 to 0.157 Ts), but at tt the DAC edges still spread by 0.3 ns
(rms) with the breakpoints of the modulator deck, and its 2600-cycle transient at tt read 40.5 dB. The
clock cell was returned to the delayed edge alone. In the modulator deck the flips at the fast
corners remain possible, 2 in 160 cycles at ff_hot with that clock.

The test-mode transient is integrated with Gear's method, which has no trapezoidal ringing and
spans the edge with steps of 0.03 to 0.21 ns, and each run stops 0.1 µs after done or timeout
rises, about 25 µs into the run at tt and 15 µs at the fast corners, in place of the full 43 µs.
With Gear and the present clock, over the full 43 µs, the runs at ff_hot counted 212 and 214
(1.10 %) with the right sign, and the +6 mV run at tt counted 256 (1.65 %). With Gear, the stop at
done and the NAND clock they counted 212 and 214 at ff_hot, and 196 at ff_cold (+6 mV run, 0.23 %).

Modulator transient time
------------------------

With the breakpoints, the 2600-cycle transient took 97 minutes at ff_hot while five modulator and
up to four test-mode transients shared the eight cores, close to the bench's 110-minute limit and
the two hours of CI. The co-simulated test logic cost about 20 % of each run, while in normal
conversion it only holds its outputs low. The modulator deck therefore drives those levels through
the logic's output resistance, and the test-mode bench alone co-simulates the logic.

Modulator at every corner, and CI's time
----------------------------------------

A whole ``signoff run`` on 2026-12-20 (schematic, the deck with breakpoints and the logic's levels
driven) gave SNDR 42.4 dB at tt, 38.8 at ss_hot and 33.4 at ff_hot, with power 3.62 mW at tt. At
tt the in-band error, filtered from the bit streams outside the tone, is not spread evenly: two
stretches of 104 samples near the middle of the record hold 10 and 15 times the median energy, so
a few unshaped events, not the white DAC-edge error, set the figure. At ff_hot the spectrum has
lost its noise shaping, and both integrators swing near 1 V. The suspected cause is the slave latch
of the retiming flip-flop flipping under trapezoidal integration, as the test mode showed; Gear's
method removed it there, but the test-mode transient with Gear takes about twice the modulator's
CPU time a cycle. Not fixed in this issue.

The same run showed that the five modulator transients with breakpoints (about 5,600 s of CPU each)
and the ten test-mode transients (about 30 to 50 minutes each) need more CPU than eight cores give
in CI's two hours: the modulator runs passed the bench's 110-minute limit (the signoff process was
stopped before that limit, so that its ngspice runs could end and be read). The CI deck therefore drops the breakpoints, and the
test-mode bench runs its two offset transients side by side instead of one after the other. The
bench's own one-hour time-out of each ngspice run was removed, so that only signoff's limit
applies.

The CI deck without breakpoints, in a clean-clone CI run of commit 911ce83 (schematic), read
48.9 dB at tt, 26.7 at ss_cold, 33.0 at ss_hot and 32.6 at ff_hot, and ff_cold reached the
110-minute limit; the run took 6,618 s and ended SIGNOFF OPEN. The tt spectrum is shaped with a
notch near the IF. The ss_cold spectrum is flat, and the ss_hot and ff_hot spectra are only weakly
shaped, with swings of 0.4 to 0.9 V, so the loop is not saturated there. A loop that converts but
loses its shaping suggests errors in the feedback timing rather than in the loop filter, which is
not shown. Gear's method would test that: an 80-cycle run at tt took 2.5 s of CPU a cycle with it against 1.23 s
with trapezoidal integration, too slow for CI at five corners. Open: the next step is a retiming
flip-flop whose slave holds under trapezoidal steps, or a one-corner Gear run of 2600 cycles as a
make target, to tell the circuit from the integration method.

Half-period retiming
--------------------

The delay line was removed, and the retiming flip-flop now takes the falling edge of the clock, so
the DAC switches half a period after the comparator decides. The clock cell is a buffer whose clk
and clk_b outputs follow the input within 8 to 18 ps at every corner, and the flip-flops' local
clocks follow clk_b through one matched stage. In the quantizer bench (``signoff sim`` at each
locked corner, 2026-12-20, schematic) the DAC drives switch 0.50 to
0.51 Ts after the deciding edge at 50 % duty, and no 300 mV decision reached the DAC before the
falling edge at any corner (the slave closes 123 to 302 ps before a 300 mV decision reaches the SR
latch).

Split-zero feedback in the test mode
------------------------------------

The split-zero T networks feed the second integrator's output back into the first. In the test
mode the second integrator is held in its resistive reset, where it follows y1 with a gain of about
1 + k1 (1.75) at the IF, so the T networks would add a real loss of about g·(1 + k1), or
7.9·10⁴ s⁻¹, to the first integrator's ringing. Over the two counted periods that damps the ringing
to between a tenth and a fifth of its start, which the comparator offsets of the test would then
meet. This is an estimate from the loop coefficients and was not simulated without the switch. A
transmission gate across each T network's shunt resistor, closed by the second integrator's reset,
leaves about 3 % of the feedback in the test mode.

Latch flips at the clock's rising breakpoint
--------------------------------------------

The first transients with the half-period retiming (``signoff sim`` of the diagnostic deck at tt,
2026-12-20, schematic) read 45.5 dB at tt, with the DAC edge spread at
1.6 ns (rms). A handful of DAC edges (2 on I and 3 on Q in the record) came right at the rising
clock edge instead of half a period later. A rerun of that deck from 600 to 830 cycles, saving the
quantizer's inner nodes, repeated the events at the same cycles: in the first step after the
clock's rising breakpoint, with clk_in at 0.37 V and clk still low, the SR latch, the master (whose
gates were closed) and the slave all changed state in one accepted step. Every such step followed
a quiet stretch whose last step was about 15 ns long, while in other cycles the last step was 3 ns
or less. The flips are numerical. Gear's method with the same steps read 50.3 dB with the same kind
of event, and xmu = 0.4 read 39.9 dB. A maximum step of ts/20 (3.8 ns) removed them for 17 % more
timepoints, and the modulator deck now sets it.

DAC edges on a slow clock ramp
------------------------------

With the step limit alone the transient (same kind of run, tt) read 68.7 dB, but the DAC edges still spread by
29 ps (rms). Over a 1 ns clock ramp the simulator took steps of about 0.2 ns, and the clock buffer
and flip-flop switched between them, so the same DAC edge came 510 or 718 ps after the clock edge
depending on where the steps fell. A tighter truncation tolerance (trtol = 1) brought the spread to
0.4 ps and 72.8 dB, for about 1.6 times the run time. The deck now takes 0.2 ns clock edges, which
end at source breakpoints just before the buffer switches. With them and the step limit the spread
was 1.2 ps at tt and 0.6 ps at ff_hot, and the transient read 72.4 and 68.2 dB.

In-band error of the first transients at typical
------------------------------------------------

The transients of the delay-line design read about 10 dB below the ideal loop at tt and ff_hot even
with a sharp retiming edge (58.5 dB at tt). A copy of that design with both integrators' OTAs
replaced by ideal amplifiers and the same sharp edge read 68.7 dB at tt, so the OTAs were suspected
first. A DC sweep of the OTA in a unity-gain inverting stage showed its gain flat within 0.4 dB up
to 0.7 V of differential output at tt and ff_hot and within 1.4 dB at ss_cold, so the suspicion was
dynamic. These trials were ``signoff sim`` runs of copies of the project, schematic. With the
half-period retiming, the step limit and sharp clock edges the transistor
modulator with its own OTAs reads 72.4 dB at tt, within 4 dB of the ideal loop at that point, and
the decisions match the sign of y2 at the clock edge in all but 4 and 1 of 2080 cycles, each within
0.3 mV of zero. The gap of the earlier design is therefore not an OTA limit in the present one; its
cause was not isolated further.

Thermal noise of the resistors
------------------------------

The loop remapped at the half-period delay has a1·Ts = 0.235, so R_in = R_dac = 461 kΩ. Input
referred, R_in, R_dac, R_C1 and the T networks give -80.9 dBFS over the band at 27 °C (loop script),
already over the -82 dBFS allocation before the OTAs are added. The T networks add 0.8 dB of that.
The figure is an estimate from the resistors' thermal noise alone; the model with noise from
.noise, which judges the binding SNDR row, is not built yet.

Modulator at every corner
-------------------------

With the half-period retiming, the split zeros, 0.2 ns clock edges and the ts/20 step limit, the
2600-cycle transient (schematic, -6 dBFS at 150 kHz, trapezoidal) read:

.. list-table::
   :header-rows: 1

   * - corner
     - SNDR (dB)
     - tone side (dB)
     - swing y1 / y2 (V)
     - DAC edge spread (ps)
     - power (mW)
   * - tt
     - 72.4
     - 58.0
     - 0.35 / 0.39
     - 1.16
     - 3.59
   * - ss_cold
     - 71.9
     - 48.3
     - 0.26 / 0.34
     - 1.07
     - 2.12
   * - ss_hot
     - 65.9
     - 48.4
     - 0.25 / 0.33
     - 1.03
     - 3.36
   * - ff_cold
     - 67.1
     - 48.2
     - 0.60 / 0.61
     - 1.60
     - 4.10
   * - ff_hot
     - 68.2
     - 56.9
     - 0.50 / 0.55
     - 0.56
     - 6.39

These were `signoff sim` runs of the diagnostic copy of the deck (``make modulator-diag`` with
trapezoidal integration), which saves more vectors and has the same solution. In every run the
decisions matched the sign of y2 at the clock edge in all but 1 to 9 of 2080 cycles a path, each
within 0.7 mV of zero, and dout always followed latch_q. Each run took 23 to 27 minutes of wall
time with five to eight ngspice runs sharing the eight cores. The same deck with Gear's method at
tt (``make modulator-diag DIAG_METHOD=gear``) read 71.5 dB with a DAC edge spread of
0.5 ps and the same decision record, in about 37 minutes, so with these settings the trapezoidal
result is not an artefact of the integration method.

The step limit and the sharper edges raise the cost of the transient to about 0.65 s of CPU a
clock cycle (27 to 33 minutes a corner in CI, one run a core), above the 0.5 s that the run-time
budget allowed. CI took 34 to 39 minutes, within its 45-minute bound but not the 30 minutes it aims
at.

Crossed corners
---------------

``make crossed`` ran ota_gain, ota_loops, quantizer, bias_startup and test_mode once at four
crossings that the locked corners leave out: ss at 1.62 V and 125 °C with res and cap low, ff at
1.98 V and -40 °C with res and cap high, ff at 1.62 V and 125 °C, and ss at 1.98 V and -40 °C (the
last two with typical passives). Every block row was met at all four (schematic; DC gain 57.8 to
58.0 dB, UGF 99 to 164 MHz, phase margins 79 to 90°, delay 0.505 to 0.509 Ts, no DAC edge in the
high phase, start-up within 0.06 µs, test-mode error 0.56 to 1.94 %). One test-mode run failed: at
ff, 1.98 V, -40 °C with res and cap high, the run with +6 mV of input offset read a negative IF
(count 332). That run used 1 ns clock edges and a 10 ns step limit. Run again with the present
bench (0.2 ns edges, ts/20 steps), the same case read the right sign in both runs (counts 332
and 334, 1.01 %), so the miss is taken as the numerical latch flip described above. The crossing is
not a locked corner and is not run in CI.

Test-mode run time in CI
------------------------

With every transient run one at a time on its own core, the slow corners' six test-mode transients
(±6 mV of input offset, alone and with each sign of ±20 mV comparator offset) took about 36 minutes
a corner, longer than the modulator. The bench keeps the two comparator-offset cases that put the
comparator's trip point on the far side of the ringing's offset shift, (+6, −20) and (−6, +20) mV,
which were the worst in a six-run set at ss_hot (``signoff sim``, schematic, counts 338 to 342).
The slow-corner test mode then took 30 to 32 minutes in CI.

Main job stopped by the missing agreement row
---------------------------------------------

``make modulator`` on a clean clone ran the tt transient and then stopped before drawing the
spectrum, because ``signoff sim`` exits non-zero while the modulator bench's model_agreement row
has no value. The target now prints that verdict and still runs the post script, which fails on
its own when the run wrote no bit streams.

Layout of the first integrator
------------------------------

The notes below come from drawing integrator1 (``make layout``) and from ``signoff sim`` runs at tt
on its extracted netlist, unless a note names another run.

Stale cells in the layout build
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A second drawing of the amplifier into the same ``build/layout`` gave 1798 metal3 spacing errors
and ports shorted to the substrate. Magic's ``load`` had read the cell left there by the first run,
and the new wiring was painted over the old. ``make layout`` now empties ``build/layout`` first,
and every drawing procedure clears the cell it loads.

Supply labels placed by swapped corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first top level failed LVS with the wells and the substrate of one amplifier unmatched. The
vdd and vss labels had been given a box whose corners were passed in the wrong order, so they sat
in the middle of the block on no metal of theirs. The labels now sit on the top ends of the metal4
spines.

Crosstalk in the routing channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first channel ran one metal3 track a net at a 1.6 µm pitch, over up to 280 µm. The extraction
put 35 fF between vg_i_n and vg_q_p and 48 fF between y1_i_n and y1_q_p, and the mismatch bench
stopped: integrator1 departed from its first-order path model by 2.5 % over 50 to 200 kHz, in
imaginary off-diagonal terms that grow with frequency (a capacitance between the paths). A grounded
track now runs between every two nets of the channel, tied to the vss spines at both ends, which
brought those couplings to 25 and 38 fF. What remains comes from the capacitor and resistor arrays,
where units of the I and Q paths sit side by side. The path model then gained the capacitive part
of each path's cross-coupling, fitted at the IF, and the bench's fit holds within 0.44 to 0.54 %
(30 samples) against its 1 % bound.

Parallel fingers in the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic writes every finger of a drawn transistor as its own device: the extracted integrator1 had
130 transistors where the schematic has 76. In a 150- and 450-cycle cut of the modulator deck
(ngspice on one thread, outside signoff) the extracted block cost 0.62 s of CPU a clock cycle
against 0.49 s for the schematic, and the full tt transient took 43 minutes against 29 in CI
before. The netlist that the benches simulate is now Magic's own extraction of the GDS with
``ext2spice merge aggressive``, which writes the parallel fingers of each device as one instance
with M (72 transistors), with every coupling capacitance kept. signoff matches it against the
schematic and compares its capacitance with its own extraction. The fingers of a device then share
one mismatch draw, as the schematic's single device does.

MIM plates and the integrating capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The extraction puts about 45 fF beside each C1 (0.70 pF), between the same two nets: the kit's
Magic rules count the metal4 over the whole capacitor against its metal3 bottom plate (84 aF/µm²),
on top of the MIM device, whose model already holds the capacitance across the insulator. With the
wiring, C1 reads 6 % high, and the resonance of integrator1 in the test-mode bench is 94.1 kHz at tt
against 99.9 kHz on the schematic. The drawn units were not shrunk to make up for it, because most
of that capacitance is counted twice. The loop holds its SQNR over RC products from 0.73 to 1.33
and the test mode measures the resonance it gets.

Shunt resistors of the T networks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 67.4 µm shunts between the T networks' midpoints are single segments, i and q side by side, and
not interleaved. Two segments of the right resistance would carry a second pair of heads, and the
lengths that LVS adds would then fall 1.45 % short of the schematic's, over its 1 % tolerance.

Sheet resistance of res_high_po
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The resistor lengths were computed with 325 Ω/sq, and the kit's typical model has 317 Ω/sq, so
every resistor reads 2.3 % low at tt (R_in 450.6 kΩ for the 461 kΩ in the loop's table). This was
found in the resistor-array check (ngspice at tt, one device against its series segments). The
error is an RC error within the loop's range, the same in both integrators and both paths, and it
is in every transistor run, so the lengths were kept.

Extraction order and the modulator's figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two clean-clone CI runs with the same layout and cells (commits 610e13b and 6a58600) gave
modulator SNDRs of 75.0, 69.0, 71.9, 66.7 and 75.3 dB and of 72.1, 66.9, 63.8, 66.1 and 75.3 dB at
tt, ss_cold, ss_hot, ff_cold and ff_hot. Magic's ``ext2spice`` writes the extracted elements in an
order that changes from run to run, even from one GDS (two extractions of the same file differ
from the first capacitor on). The order changes the simulator's rounding, and with it the 1-bit
loop's path and the figure of a 2080-sample record. The extraction script now sorts the elements
and numbers them afresh, so that one GDS gives one netlist and CI one set of figures. The spread
itself, 8 dB at ss_hot, is much wider than the 1.1 to 2.8 dB that the design review estimated for
the ideal loop. Every run stayed above the 50 dB of modulator_stable and the 60 dB of
modulator_sndr_typical.

The loop model at each corner
-----------------------------

The notes below come from the model bench and the modulator bench, run with ``signoff sim`` at
each corner on the extracted first integrator, and from offline runs of the estimator on the bit
streams of the CI run of commit 2fa3e6a.

Noise referred to one input
~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice refers all the noise at y1_i to the I input alone. Through the cross-coupling, y1_i also
carries the Q path's noise, and below the IF the Q input reaches y1_i more strongly than the I
input does (4.84 against 0.42 at 100 Hz). The raw input noise read 10.5 dB high in band at tt
(−70.2 against −80.7 dBFS) and did not follow white plus 1/f. Each path's input noise is now its
output noise over the sum of the power gains from both inputs, taken from AC sweeps of the same
deck, and the bench checks that the two paths agree within 2 %.

Thermal noise over its allocation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first integrator's thermal noise in band is −80.8 dBFS at tt and −78.9 dBFS at ss_hot, over
the −82 dBFS allocation. The split-zero T networks, left out of that allocation, add about 17 % of
the white noise, because each network's own impedance is about 1.03 MΩ and not its effective
31.4 MΩ. Flicker noise is −94.6 to −96.1 dBFS, far inside its allocation. The peak SNDR on the
model still meets its row at every corner with this noise, so no cell was changed.

Residual split-zero feedback in the first sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first integrator was fitted to its own responses with the second in reset. The shunt switch
leaves about 3 % of the split-zero feedback on, so the feedback derived from the running loop
filter's sweep carried that error, and its fit departed by 5.7 % at ss_hot. The first integrator
is now fitted again to the running loop filter's y1 with the measured responses of the second
integrator. The fit is judged by its rms relative error over 5 kHz to 6.5 MHz, because the
running loop filter resonates at the split zeros, where a pole moved by a small fraction of its
frequency gives a large error at one point. It is 1.1 to 1.4 % at the five corners.

Amplifier lag inside the resonance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the OTA's lag written as a factor outside the integrator, the fit gave the first integrator
a negative loss (−4.7 krad/s at tt). The cross-coupling resistor is driven from the OTA's output,
so the lag is inside the resonance and tilts it. The fitted form and the model's states now both
take the OTA output as following the integrated charge, and the loss comes out positive
(9 to 15 krad/s at the five corners). The resistors' own substrate capacitance appears as a cross
capacitance of −2.8 to −3.1 % of C1.

Shaped-noise estimator on the split-zero loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The estimator first fitted a double zero at the IF by unweighted least squares. On 2080-sample
records of this loop its figure scattered by 12 dB (one standard deviation) over 16 model runs,
because the large bins far from the zeros set the fitted floor and their scatter swamped the band.
The law now has the two zeros of the corner's NTF and each bin is weighted by the inverse of the
previous round's fit. Over 16 model runs one record scatters by 0.3 to 0.7 dB, and on the bit
streams of the CI run of 2fa3e6a the transistor and model figures agreed within 0.3 dB at every
corner.

Peak SNDR near overload
~~~~~~~~~~~~~~~~~~~~~~~

The peak lies at −2 dBFS, one step below overload. Its value moved by 0.45 to 0.48 dB between two
seeds even with records of 260,000 samples, because near overload a record's figure depends on
where the loop starts as much as on its length. Each level is now the mean signal over the mean
noise of eight records from different starting states, and the seeds agree within 0.5 dB with
32,500 samples a record (0.05 to 0.31 dB in the CI run of d62ee42).

The planted fault of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first planted fault for the model wired R_S1 with the rotation of R_C2, the slip recorded
above. The model bench found the compensation at −1.00 and the peak SNDR fell only from 73.6 to
73.0 dB at tt, because with this loop's k1 and split zeros the compensation moves the NTF little
(the NTF and STF plot shows both cases). The planted fault is now the direct DAC capacitor Cd
wired to its own side's virtual ground, which adds the decision where it should subtract it. The
peak SNDR then falls to 53.9 to 58.9 dB over the five corners (CI run of d62ee42).

CI time over its limit
~~~~~~~~~~~~~~~~~~~~~~

The first clean-clone CI run with the model, the flow and the new fault took 50.4 minutes (commit
a4ee565), over the 45-minute limit. The test-mode transients were solved without KLU and took 12.8
to 43.0 minutes a run, so the ff modulator runs could not start until 13 minutes in. The model
bench's delay transient ran at a 50 ps step, and its level sweep used 65,000-sample records from
−90 dBFS, which made the planted fault's reruns 2.8 minutes long. The test-mode transients now use
KLU, with the same counts at every corner. The delay transient runs at a 0.5 ns step and gives the
same delay to 0.1 ps. The sweep uses 32,500-sample records from −81 dBFS, and the seeds still agree
within 0.5 dB. The next run took 38.0 minutes (commit d62ee42).

Small fixed part in the second integrator's banks
--------------------------------------------------

The first cut of integrator2's banks drew each fixed part as four quarter squares (5.9 µm for C2),
like integrator1's common-centroid array. The MIM's perimeter term falls from 0.19 to 0.03 fF/µm
at the low capacitor corner, so small squares lose more than large ones, and the model bench
(schematic, ``signoff sim`` at ff_cold) put integrator2's resonance at 136.8 kHz against 133.0 kHz
with the old single squares. That widens the untrimmed RC range that every untrimmed row rests
on. The fixed part of C2 and of Ck1 is now one square (11.9 and 10.3 µm), and only the three
smallest bits are small cells.

C1 squares after extraction
---------------------------

The bank's C1 squares were first sized 6 % under the schematic value, the overlap that the old
array's extraction added. The redrawn array rang 5.2 to 5.6 % low at tt all the same, because its
smaller squares and longer leads carry about 7 % of metal4-to-metal3 overlap. The squares were
resized against the extraction (8.91 µm for the fixed part, bit 4 as two 8.74 µm squares), and the
extracted integrator1 then resonated within 0.15 % of the schematic integrator2 at every code at
tt (resonance bench) and within 0.84 to 1.16 % at the other corners, where the two integrators'
own loading already differs by about 1 % in the schematics.

Run time of the bank switches
-----------------------------

The 120 bank switches of the two integrators made the modulator transient 43 % slower at tt: a
60-cycle cut of the deck took 120.5 s of CPU against 84.4 s before the banks, with the same 7,490
timepoints and 28,600 iterations. With the switches replaced by resistors in a copy it took 89.4 s,
so the cost is the switches' own model evaluations, not a change of step. Three 2600-cycle
transients run beside other jobs on a loaded machine passed the bench's 60-minute limit.

In the clean-clone CI run of commit 3c06935 the whole-modulator transient took more than 3,700 s
of CPU a corner, against about 1,700 s before the banks, and each test-mode transient two to four
times its old time, so the run needs about 46,000 s of CPU against 15,700 s (261 minutes) before.
That is far over the 80 minutes of CPU that the trim was allowed to add, and on eight cores the
run takes about 100 minutes or more. The trimmed conversion was taken out of CI into ``make
trimmed``, the test-mode transients of a corner run at once, and signoff runs one and a half jobs
a core so that the long transients start together (in that run the ff modulator transients waited
52 minutes for a core); the time limit of the long benches is 115 minutes. In that run the modulator transients at tt,
ss_cold and ss_hot, and the two trimmed conversions of ``make trimmed`` beside it, reached the
100-minute limit with more than 3,700 s of CPU each, so no whole-modulator figure of this design
exists yet. Open: the banks'
simulation cost itself, which a CI machine of two cores cannot carry within its two hours.

Device bypass in the long transients
------------------------------------

Cause: with the banks, every long transient cost more than CI could carry (see above). The cuts
below were run at tt on one thread with signoff's spiceinit, each deck 200 cycles long, outside
signoff, four to six runs at once on the eight cores (so each figure moves by about 10 % from run to
run). Before the banks the modulator deck took 402 s of CPU; with them 549 s, and 459 s in a
repeat; with the 120 switches replaced by resistors 468 s, and by ideal shorts and opens 469 s.
Every variant took the same 25,000 timepoints and 96,000 iterations, and 85 % of the time went
into the devices' evaluation. Raising the iteration limit of a time point (itl4 = 40) changed
neither count, so the 4,600 rejected time points are the step control's, not failed Newton solves.
Without signoff's spiceinit, ngspice runs its devices on two OpenMP threads, which spin while they
wait; the figures here are all on one thread.

First fix, and its failure: ``.option bypass=1`` in the modulator and test-mode decks. A device
whose terminal voltages and current moved by less than the Newton tolerances since its last
evaluation keeps that evaluation. The 200-cycle cut took 351 s with bypass (204 s before the
banks), with the same timepoints and iterations, and the test-mode transient at +6 mV at tt 675 s
against 998 s with the same outputs. In the clean-clone CI run of commit b57f01e, with bypass in
both decks, every trim code and flag at the five corners came out as in the run of 3c06935
without it, and each test-mode count the same or one step of two cycles apart (test_mode_if_error
0.03 to 0.86 % against 0.03 to 0.89 %), but the modulator's SNDR fell to 62.4 to 67.5 dB (73.5 dB at tt before the
banks) and its shaped-noise SNR sat 3.8 to 5.5 dB under the model's at four corners
(model_agreement failed; the 5.5 dB at ff_hot partly from a fault of the shaped-noise fit, mended
since, which read that record 2.7 dB low). To tell the banks from the option, the deck of the design before the
banks (commit f7d384e) ran at tt with bypass over the full 2600 cycles: 66.6 dB, and 68.0 and
68.8 dB in the two halves of its record, against 76.3 dB for the same deck without bypass over
the first half (1040 samples) and 73.5 dB in its CI run. With the banks, over the same first 1040
samples at tt: 68.5 dB with bypass (shaped-noise SNR 66.9 dB) and 73.8 dB without it (72.0 dB,
against the model's 71.6 dB over the full record); with the bank switches as ideal shorts and
opens, or as resistors, and no bypass, 71.3 and 71.7 dB (71.0 and 70.4 dB). Bypass therefore adds
an in-band floor to the modulator transient on its own: about 5 dB of SNDR at tt with the banks
and 7 to 8 dB before them. A likely mechanism, not tested
here: a bypassed device also keeps its charges, so the small currents into the first
integrator's virtual grounds arrive late and in steps. A count, which the test mode reads from whole crossings of a
ring, does not see it.

Fix: bypass stays in the test-mode deck only; the modulator deck runs without it (comment in the
deck). The modulator transient's cost is therefore the banks' full cost: the 1560-cycle run at tt
without bypass took 3,071 s of CPU (1.97 s a cycle, beside four to six other runs), against
2,310 s with the switches as resistors, so a 2600-cycle transient needs about 5,100 s. The same
1560-cycle cut without bypass at ss_hot, ff_cold and ff_hot (decks of the b57f01e run with the
option taken out) gave 62.7, 65.5 and 74.9 dB SNDR over 1040 samples, tone side 48.5, 51.5 and
47.8 dB, and shaped-noise SNR 65.8, 63.8 and 69.0 dB against the model's 66.4, 64.2 and 67.2 dB
(0.4 to 1.8 dB apart); the ss_cold cut had not ended when this was written.

Shaped-noise fit on a record without floor
------------------------------------------

Cause: model_agreement compares shaped-noise SNRs from a fit of the second-order law plus a flat
floor, weighted each round by the last round's law. On the extracted modulator's ff_hot record of
the b57f01e CI run, whose noise follows the law with almost no floor, the floor fell to zero,
the weights at the NTF zeros grew without bound, and the fit swung round after round between a
law without floor and a floor without law; the sixth round stopped on the latter and read the
record 2.7 dB low (61.72 dB against an SNDR of 65.78 dB).

Fix: the law is compared with the bins as the Hann window leaks it into its neighbours, both
terms are held non-negative with the other refitted, the weights follow the mean of the rounds'
laws, and the fit runs until the band noise settles, or raises. That record is a test case in
tests/cases; the old fit fails its test.

Shaped-noise fit that did not settle
------------------------------------

Cause: the mended fit above reweighted its least squares by the mean of its rounds' laws and
stopped when the band noise moved by less than 1e-4 of itself in a round. In the clean-clone CI run
of commit 579df9a the modulator bench at tt stopped with "the shaped-noise fit did not settle in
100 rounds", so its figures were missing and the configuration failed. The record at fault was the
tenth of the 16 model runs at tt: its floor fell by a few per cent a round towards zero while the
law rose to match, and the fit needed 120 rounds to meet its tolerance. The transistor record at
tt settled in 19 rounds, and other model runs in 3 to 68.

Fix: the fit is now the maximum likelihood of the bins themselves, each exponential about the
fitted mean, which is the point that the reweighting was approaching. For each floor fraction the
scale has a closed form, and the fraction is searched on a grid from zero to one (40 points a
decade down to 1e-12) and refined twice about the best point, so there are no rounds to run out.
On 14 of the 16 model records at tt it reads within 0.01 dB of the reweighted fit run to its
tolerance with no limit on the rounds, and on the other two 0.08 dB higher and 0.13 dB lower, where that
fit met its tolerance after 15 and 10 rounds while still moving. That record is a test case
in tests/cases; the reweighted fit fails its test.

Scheduling of CI
----------------

Cause: in the clean-clone CI run of commit b57f01e (with bypass) signoff started every bench at
once (one and a half jobs a core), and the test-mode bench ran all the transients of a corner
side by side: fourteen test-mode processes and the five modulator transients shared the eight
cores, so each modulator transient got about 0.4 of a core for the first hour (1,880 s of CPU
after 61 minutes). The test-mode transients ended between 53 and 63 minutes in, and the modulator
transients, which need about 4,700 s of CPU each, ran alone on five cores to the end while three
cores stood idle. A small model of the run (each process's CPU from that run, the cores shared
equally among the processes that are ready) gives 109 minutes for that schedule, 94 minutes with
the test-mode transients of a corner one after another, and a bound of 89 minutes for the
42,600 s of CPU on eight cores.

Fix: the test-mode bench runs its transients one at a time. The five test-mode chains (about 2,100
to 4,700 s of CPU) and the five modulator transients then start together as ten processes, so
every long run keeps most of a core from the start. The model above took the modulator
transients with bypass (4,700 s); without it (device bypass, above) each needs about 5,100 s on
this machine today, and the same model gives 101 minutes with the test-mode transients one after
another (116 side by side), or 109 minutes if the short benches take twice the 3,600 s of CPU
assumed for them; not yet timed in a whole run.

Priority of the modulator transients
------------------------------------

Cause: the clean-clone CI run of commit 9b69e65 met every modulator row at tt, ss_hot, ff_cold
and ff_hot, but its modulator bench at ss_cold reached the bench's 115-minute limit with its
transient at cycle 2470 of 2600 (its progress file), and the run ended SIGNOFF FAIL on that
time-out. ``make check`` runs both configurations at once, each with one and a half jobs a core,
so for most of the first hour the five modulator transients shared the eight cores with the
test-mode chains, the model and block benches and the first integrator's configuration, and the
slowest transient, which needs about 4,500 s of CPU alone, did not get a core of its own.

Fix: every bench's ngspice run starts at a nice increment of 10, except the whole modulator's
transients (untrimmed and trimmed) and the test mode's transients, which run at the normal
priority. The slow corners' test-mode chains need about as much CPU as a modulator transient
(about 4,700 s), so both set the wall time of a signoff run; the shorter runs fill the cores
that they leave and yield to them when the cores are oversubscribed. No run or case changes,
only the order in which the kernel gives them the cores. The limit of the long benches, which
only stops a run that hangs (each transient is bounded by its cycles), went from 115 to 160
minutes, above the roughly 121 minutes that the ss_cold transient would have needed in that run.

ngspice's progress under signoff
--------------------------------

The main job was to print the transient's progress from the reference values that ngspice prints
while a transient runs (one about every quarter second of CPU when run alone). Under signoff it
prints none, because signoff's spiceinit sets norefvalue, and ``unset norefvalue`` in the deck's
control block did not bring them back in a trial. The runner's reader of those values was taken
out again, and ``make modulator`` still showed no progress while its transient ran. A bench's own
output does not help either, because ``signoff sim`` prints a command bench's figures only when it
ends.

Fix: the modulator bench pauses the transient every 130 cycles (``stop when time`` on a rising
clock edge, then ``resume``) and appends the cycle count to ``progress.txt`` in its run folder, and
``make modulator`` runs ``benches/progress.py`` beside ``signoff sim`` to print each count with the
time taken and an estimate of the time left. The clock source already holds a breakpoint at each
pause, but a resumed transient starts with a fresh step, so a pause can move the next one or two
steps: a 60-cycle cut at tt with two pauses took 6,160 timepoints against 6,156 without them, and
its sampled outputs stayed within 0.3 mV of each other.

Measures at the first pause
---------------------------

Cause: with the progress run (above), the clean-clone CI run of commit b36cdf7 printed 0 mW for
power and 0 V for both integrators' swings at every corner, and signoff passed those rows. ngspice
evaluates a deck's .meas lines when a run first stops, so at the first pause, after 130 cycles,
each measure ran over the window from cycle 520 to cycle 2600 of a transient that had reached
cycle 130, and an average or extreme over no points reads zero. The trimmed conversion's .meas of
the code in force, at the last cycle, fails outright there. The spectrum, DAC-edge and agreement
figures of that run come from files written after the whole transient and stand.

Fix: the deck measures in its control block after the run (``meas`` over the record's window,
given by ``.csparam``, and ``let`` for power and the peak swings), which the bench's progress run
places after its last resume, as it places the trimmed bench's code measures. The bench stops on a
.meas line in the deck and on a power or swing that is not positive, and both have tests.

Muted inputs before the trimmed conversion
------------------------------------------

A sine source holds VO + VA·sin(phase) until its delay, so the I path's cosine (phase 90°) held
the input 0.25 V off the common mode until the tone started, which is not a muted input. In the
trimmed conversion both paths start at phase 0 from the common mode, and the Q path a quarter
period after the I path, which gives the same complex tone.

CI time before the trim
-----------------------

The clean-clone CI run of commit d62ee42, before the trim, took 38.0 minutes of wall time on eight
cores and 261 minutes of CPU. Each run of the modulator bench took 26.3 to 30.4 minutes on a core
of its own, the test-mode bench 7.1 to 8.7 minutes at tt and the fast corners and 25.5 to 25.8
minutes at the slow corners (four transients), and the rest under 5 minutes a run. signoff
started the five test-mode runs and three modulator runs first, so the ff modulator runs started
7 minutes in and ended the run. Earlier clean-clone runs of the same modulator took 37.3 to 50.4
minutes, so the machine's own speed moves the total by several minutes. In a 450-cycle cut of the
modulator deck run alone on one thread, the extracted netlist took 229 s against 254 s for the
schematic.

Modulator transient cost on this machine
----------------------------------------

Cause: CI with the trim takes about two hours where the run before it took 38 to 42 minutes, and
the bank switches were taken as the cause (run time of the bank switches, above). Cuts of 130
cycles at tt, run on one thread with signoff's header and spiceinit on an otherwise idle machine,
do not bear that out. The deck of this design took 162 s, and the deck of commit f7d384e, before
the banks, 178 s; run again side by side, 226 s and 140 s. The spread between repeats of one deck
is as large as the difference between the decks. In the CI era before the trim a 450-cycle cut took
229 s (0.51 s a cycle), and this machine now takes 1.1 to 1.7 s a cycle for either deck, so most
of the growth is the machine's own speed. At the other corners, four 130-cycle cuts side by side
took 220 s (ff_hot) to 256 s (ss_cold).

Trials of the simulator's settings, six 130-cycle cuts at tt side by side against a baseline of
234 s: reltol 2e-3 took 186 s, a step limit of ts/10 224 s, vntol 1e-5 with abstol 1e-11 222 s,
trtol 10 238 s (xtrtol acts only where an event-driven instance is present, which the modulator
deck has not), and Gear's method 333 s. None comes near halving the transient. reltol 2e-3 would
also loosen every Newton and truncation tolerance at the first integrator's virtual grounds, and
was not taken.

The 2600-cycle transient therefore needs about 3,300 to 4,500 s of CPU a corner on this machine,
more than the 45 minutes that CI was to take in all, and five of them with the test-mode chains
need about 90 to 110 minutes of wall time on eight cores. The record of 2080 samples is set by
the locked row modulator_sndr_typical and no case that a row judges is dropped, so CI within 45 minutes is out of reach
on this machine; a CI machine as fast as the one before the trim would take about half.

CI runs with the trim
---------------------

The clean-clone CI run of commit 3c06935 (``.ci/run`` with an empty HOME) gave the block, test-mode
and trim figures of this design, and its model bench stopped at four corners on its own check that
the two paths' noise agree, which the drawn bank switches broke above 1 MHz, outside the band where
the noise is fitted; the check was narrowed to the fit band and the model rows of those corners
came from ``signoff sim`` on commit cd68f34. Its modulator transients at tt, ss_cold and ss_hot
reached the bench's 100-minute limit. The run of commit b57f01e, with device bypass in the
modulator and test-mode decks, gave the same model and block figures and trim codes, test-mode
counts the same or one step of two cycles apart, and five modulator transients, whose SNDR the
bypass had taken down (device bypass, above). The run of commit 579df9a, without bypass in the
modulator deck, took 6,495 s of wall time and 42,287 s of user CPU and failed only because the
shaped-noise fit did not settle at tt (above); its other four corners met every modulator row
(SNDR 61.4 to 72.8 dB, tone side 47.3 to 55.5 dB, model_agreement 0.27 to 0.57 dB).
The run of commit 9b69e65 met every modulator row at four corners and reached the 115-minute
limit at ss_cold (priority of the modulator transients, above). The run of commit b36cdf7 took
7,806 s of wall time and 49,099 s of user CPU, with ``make trimmed`` beside it from its 35th
minute, and ended SIGNOFF PASS on both configurations (spec 33 of 33, faults 3 of 3, integrator1
5 of 5), but its power and swing rows read 0 (measures at the first pause, above). Its modulator
SNDR was 70.40 dB at tt and 63.97 to 69.70 dB elsewhere, and 65.80 dB at ss_cold, where the run
of 579df9a, before the progress pauses, gave 72.82 dB; its model_agreement at ss_cold was 0.06 dB,
so the shaped noise matches the model in both and the 7 dB lie in the spurs of that record. A
pause moves one or two steps (ngspice's progress under signoff, above), so the two records are of
different trajectories; how widely the SNDR of one 2080-sample record spreads between
trajectories at ss_cold has not been measured. Its test-mode counts at ss_cold (312, 314, 314,
312) gave 0.40 % where 3c06935's gave 0.89 %, one step of two cycles in one run.

The run of commit de5e8a1, with the 2340-cycle transient and the slow corners' test-mode
transients two at a time (cost of the banks measured alone, below), took 7,098 s of wall time and
45,963 s of user CPU with nothing else running, and ended SIGNOFF PASS on both configurations
(spec 33 of 33, faults 3 of 3, integrator1 5 of 5). Its modulator SNDR, 70.77 dB at tt and 64.55
to 70.81 dB elsewhere, is that of b36cdf7's bit streams from cycle 260, since the first 2340
cycles of the two transients are the same, and every block, test-mode, trim and model figure
equals that run's. The test-mode chains ended 62 to 77 minutes in. Until then each modulator
transient took about 3.5 s of wall time a cycle at about two thirds of a core, and after them about
1.9 s a cycle, with three cores idle for the last 40 minutes.

Cost of the banks, measured alone
---------------------------------

The cuts of 130 cycles above were run beside one another, and their spread hid the banks' own
cost. On commit 66d689d, with nothing else running, a 60-cycle cut of the tt modulator deck on one
thread with signoff's header and spiceinit took 76 s, and the same cut of the deck of commit
f7d384e, before the banks, 51 s. Both took 7,570 timepoints (7,579 before) and 28,866 Newton
iterations (28,988), and the device evaluation ("load time") took 53.5 s against 34.8 s. The
flattened modulator now holds 554 transistors against 394 (the 120 bank switches and the
buffers of the five trim bits), so the banks add about half to the cost of every time point.
The time points crowd into the first fortieth of a clock period after each clock edge (38 and
40 points a cycle there, in steps of about 20 ps through the comparators' regeneration and the
DAC edges), and the ts/20 step limit sets the 20 or so in between.

The machine gives much less than eight cores' worth to such runs. Eight copies of the 60-cycle
cut at once took 134 s each and four copies 106 s, against 76 s for one, so eight runs side by
side do the work of about 4.5 runs alone. At the rate of that cut a 2600-cycle transient alone
needs about 54 minutes, and beside the rest of CI it took 110 to 125 minutes.

Fix, in part: the transient is 2340 cycles long, with the 2080-sample record after 260 cycles in
place of 520. Over the bit streams of the CI run of b36cdf7, the record that starts at cycle 260
reads 0.01 to 1.11 dB more SNDR than the one that starts at 520 (70.77 against 70.40 dB at tt,
70.81 against 69.70 dB at ff_hot) and a tone side 1.9 dB lower to 2.3 dB higher, and the one that
starts at 130 reads 0.3 to 0.8 dB more again, so no start-up transient shows in a record that
starts at 260. The model's records in the modulator bench start at the same cycle. The modulator bench also starts its
transient before its loop fit instead of after it, and the test-mode bench runs the four
transients of a slow corner two at a time, since one after another they took as long as a
modulator transient. None of this brings CI near 45 minutes, which one transient alone exceeds.

Crossed corners with the trim
-----------------------------

``make crossed`` with ``--jobs 8`` on commit d44ed8b ran each block's short bench at the four crossings
(schematic blocks, the first integrator extracted). Every block row was met at all four: the
amplifier's DC gain 58.18 to 58.49 dB and unity-gain frequency 71.1 (ff, 1.98 V, -40 °C, res and
cap high) to 122.7 MHz (ss, 1.62 V, 125 °C, res and cap low), phase margins 81.0 to 83.9°
(differential) and 99.8 to 101.3° (common mode), loop delay 0.505 to 0.509 Ts with no DAC edge in
the held phase and every decision right, and the bias started within 0.054 µs. The bias current
follows the reference resistor, 14.9 µA with res high to 29.7 µA with res low, and the unity-gain
frequency follows it.

The long runs of that command did not end. The whole modulator, untrimmed and trimmed, needed 2.6
s of CPU a cycle at ss with res and cap low and 3.5 s at ff with res and cap high, each on a core
of its own, so every 2600-cycle transient would have passed the 115-minute limit that the benches
had then; they were stopped at cycles 910 and 520 of 2600. The test mode with its trim at the four
crossings, whose transients ran then at the lower priority beside six modulator transients, was
stopped with them after 31 minutes. Neither gave a figure. ``make trimmed`` beside them, at ss_hot
and ff_cold, needed 2.7 to 2.9 s of CPU a cycle and was stopped at cycle 780 for the same reason.

``make crossed`` with ``--bench modulator --bench modulator_trimmed --jobs 4`` on commit cc3fc90 (the
benches of de5e8a1, 2340 cycles) ran the whole modulator to its end at the two crossings of the
passives against the transistors, beside ``make trimmed``. Untrimmed at code 12, ss at 1.62 V and
125 °C with res and cap low read 69.80 dB SNDR and 47.04 dB tone side, and ff at 1.98 V and -40 °C
with res and cap high 69.52 dB and 52.93 dB, with model_agreement 0.34 and 0.41 dB, DAC-edge spread
0.97 and 1.71 ps, swings up to 0.644 V (first integrator, ss) and power 4.83 and 2.93 mW, so every
row of the modulator bench was met at both. Trimmed, the logic's law gave codes 26 and 2
(resonances 99.9 and 100.9 kHz, 99.7 and 99.4 kHz), and the conversion read 71.99 dB and 72.55 dB
SNDR and 53.98 and 51.14 dB tone side. Both code rows failed through the bench's decoding fault
(trimmed conversion at ff_cold, below), while the logged levels give 26 and 2. The test mode at
the four crossings was not run this time.

Trimmed conversion at ff_cold under its row
-------------------------------------------

``make trimmed`` on commit b36cdf7 ran both trimmed transients to their end, and its bench then
failed on the code measure that ngspice had evaluated at the first pause (measures at the first
pause, above). ``benches/modulator_post.py`` over the bit streams of those runs gave 71.92 dB SNDR
and 54.57 dB tone side at ss_hot (code 1) and 68.38 dB SNDR and 49.15 dB tone side at ff_cold
(code 27), where the row asks for 70 dB; untrimmed, the CI run gave 63.97 and 64.52 dB there.

Cause: the loop itself. The model bench of the CI run of b36cdf7 gives, at each corner's block
parameters at the trimmed code and this tone at -6 dBFS, 68.8 dB at ff_cold, 69.2 to 69.6 dB at
ff_hot and 70.0 dB at ss_hot (its SNDR-against-level curves, two seeds, thermal noise included);
the trimmed peak of 73.28 dB at ff_cold lies at -2 dBFS, and between -11 and -6 dBFS the curve sits
at 67 to 69 dB. The transistor figures lie within 0.4 dB (ff_cold) and 1.9 dB (ss_hot) of those.
No fix yet: the row at -6 dBFS asks more of this second-order loop at the fast corners than the
model gives, and meeting it would take a change of the loop's coefficients or of the trim's
reach (Cd on the bank, say), checked first by ``make loop`` and the model bench. The row stays in
signoff/pending as the first recorded attempt.

``make trimmed`` on commit cc3fc90 (the benches of de5e8a1, 2340 cycles with the record after 260)
ran the mended bench to its end at both corners, beside ``make crossed``. SNDR was 70.87 dB and
tone side 52.05 dB at ss_hot (code 1), and 67.31 dB and 47.95 dB at ff_cold (code 27), power 3.37
and 4.12 mW and swings 0.34 to 0.43 V. The ff_cold figure sits 1.5 dB under the model's 68.8 dB at
that code and level, within the 1 to 3 dB by which one 2080-sample record of a 1-bit loop
scatters (design review, finding 6). It is the same design as the
first attempt, so it is a second measurement of that attempt and not a new one. Its code row then
read 31 at both corners: the bench added every bit's weight whether the bit was high or low, while
the logged levels give 00001 and 11011, the codes 1 and 27 that the logic had loaded. The decoding
is fixed and has tests; the bench has not been run again since.

