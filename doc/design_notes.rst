Design notes
============

Each note records a design failure met while building the circuit, with its cause and the fix.
Figures are from the schematic unless a note says otherwise.

OTA input pair
--------------

A pfet or pfet_lvt input pair was tried first for its lower flicker noise. At ss, 1.62 V and
-40 °C its |Vgs| of 0.7 to 1.2 V puts the common source above 1.5 V with the inputs at 0.81 V,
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
