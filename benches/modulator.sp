modulator transient, -6 dBFS complex tone at 150 kHz
.include ../cells/modulator.spice

.param fclk=13e6 ts={1/fclk} ftone=150e3 amplitude=0.25 cycles=2600
.param rsource=1k

* supply and references through the receiver's source impedances
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vrefp_source refp 0 {vdd/2+0.5}
rrefp refp vrefp 20
vrefn_source refn 0 {vdd/2-0.5}
rrefn refn vrefn 20

* complex tone: I = 0.5 cos, Q = 0.5 sin (V differential peak)
vinip source_ip 0 sin({vdd/2} {amplitude} {ftone} 0 0 90)
vinin source_in 0 sin({vdd/2} {-amplitude} {ftone} 0 0 90)
vinqp source_qp 0 sin({vdd/2} {amplitude} {ftone} 0 0 0)
vinqn source_qn 0 sin({vdd/2} {-amplitude} {ftone} 0 0 0)
rinip source_ip vin_i_p {rsource}
rinin source_in vin_i_n {rsource}
rinqp source_qp vin_q_p {rsource}
rinqn source_qn vin_q_n {rsource}

* 13 MHz clock, rising at mid-cycle so that dout is settled on the sample grid
vclock clock_source 0 pulse(0 {vdd} {ts/2} 1n 1n {ts/2-1n} {ts})
rclock clock_source clk_in 50

* no timestep hints. ngspice spans the DAC edges with steps of up to 1 ns, and they land about
* 0.45 ns (rms) off their true time, which the loop takes as a white error at its input (an
* estimated SNDR cap of about 50 dB). Breakpoints every 0.01 Ts across the DAC window cut that to
* 0.06 ns in a 240-cycle run, but the 2600-cycle transient then took about 95 minutes of CPU a
* corner, which CI can't hold at five corners beside the test mode; see the design notes.

* test logic in normal mode
* the logic holds both integrators in reset until the first clock edge after its reset ends at
* 1 us, and then holds every output low. those levels are driven here through its 200 ohm output
* resistance, and the test-mode bench co-simulates the logic itself.
vint1_reset int1_drive 0 pwl(0 {vdd} {13.5*ts} {vdd} {13.5*ts+1n} 0)
rint1_reset int1_drive int1_reset 200
vint2_reset int2_drive 0 pwl(0 {vdd} {13.5*ts} {vdd} {13.5*ts+1n} 0)
rint2_reset int2_drive int2_reset 200
vtest_sel test_sel_drive 0 0
rtest_sel test_sel_drive test_sel 200
vtest_bit_i test_bit_i_drive 0 0
rtest_bit_i test_bit_i_drive test_bit_i 200
vtest_bit_q test_bit_q_drive 0 0
rtest_bit_q test_bit_q_drive test_bit_q 200

xdut vin_i_p vin_i_n vin_q_p vin_q_n vrefp vrefn clk_in dout_i dout_q clk
+ int1_reset int2_reset test_sel test_bit_i test_bit_q vcm vdd 0 modulator

.save v(dout_i) v(dout_q) i(vsupply) i(vrefp_source) i(vrefn_source)

* differential integrator outputs, probes for the swing measures only
by1i y1i 0 v=v(xdut.y1_i_p)-v(xdut.y1_i_n)
by1q y1q 0 v=v(xdut.y1_q_p)-v(xdut.y1_q_n)
by2i y2i 0 v=v(xdut.y2_i_p)-v(xdut.y2_i_n)
by2q y2q 0 v=v(xdut.y2_q_p)-v(xdut.y2_q_n)
.save v(y1i) v(y1q) v(y2i) v(y2q)

.tran {ts} {cycles*ts+ts/4}

.meas tran supply_avg avg i(vsupply) from={520*ts} to={cycles*ts}
.meas tran refp_avg avg i(vrefp_source) from={520*ts} to={cycles*ts}
.meas tran refn_avg avg i(vrefn_source) from={520*ts} to={cycles*ts}
.meas tran y1i_max max v(y1i) from={520*ts} to={cycles*ts}
.meas tran y1i_min min v(y1i) from={520*ts} to={cycles*ts}
.meas tran y1q_max max v(y1q) from={520*ts} to={cycles*ts}
.meas tran y1q_min min v(y1q) from={520*ts} to={cycles*ts}
.meas tran y2i_max max v(y2i) from={520*ts} to={cycles*ts}
.meas tran y2i_min min v(y2i) from={520*ts} to={cycles*ts}
.meas tran y2q_max max v(y2q) from={520*ts} to={cycles*ts}
.meas tran y2q_min min v(y2q) from={520*ts} to={cycles*ts}
.meas tran power_mw param='-1000*(supply_avg*vdd+refp_avg*(vdd/2+0.5)+refn_avg*(vdd/2-0.5))'
.meas tran swing_y1_v param='max(max(y1i_max,-y1i_min),max(y1q_max,-y1q_min))'
.meas tran swing_y2_v param='max(max(y2i_max,-y2i_min),max(y2q_max,-y2q_min))'

.option klu

.control
run
linearize v(dout_i) v(dout_q)
wrdata bits.txt v(dout_i) v(dout_q)
* batch mode would run the .tran line again after this block
quit
.endc
.end
