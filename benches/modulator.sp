modulator transient, -6 dBFS complex tone at 150 kHz
.include ../cells/modulator.spice
.include test_mode_logic.spice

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

* timestep hints
* breakpoints every 0.01 Ts from 0.575 to 0.685 Ts, across the window where clk_late rises and the
* retimed decisions switch the DACs at every corner. Without them ngspice spans these edges with
* steps of up to 1 ns, and the DAC edges land about 0.45 ns (rms) off their true time, which the
* loop takes as DAC jitter, a white error at its input.
vhint_a hint_a 0 pulse(0 1 {0.575*ts} {0.01*ts} {0.01*ts} {0.01*ts} {ts})
rhint_a hint_a 0 1meg
vhint_b hint_b 0 pulse(0 1 {0.615*ts} {0.01*ts} {0.01*ts} {0.01*ts} {ts})
rhint_b hint_b 0 1meg
vhint_c hint_c 0 pulse(0 1 {0.655*ts} {0.01*ts} {0.01*ts} {0.01*ts} {ts})
rhint_c hint_c 0 1meg

* control inputs of the test logic
vrst rst_source 0 pwl(0 0 1u 0 1.001u {vdd})
rrst rst_source rst_n 1k
vtest test_source 0 0
rtest test_source test_en 1k

xdut vin_i_p vin_i_n vin_q_p vin_q_n vrefp vrefn clk_in dout_i dout_q clk
+ int1_reset int2_reset test_sel test_bit_i test_bit_q vcm vdd 0 modulator
xlogic clk rst_n test_en dout_i dout_q int1_reset int2_reset test_sel test_bit_i test_bit_q
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 if_negative done timeout vdd 0 test_mode_logic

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
* batch mode runs the .tran line again after this block, and d_cosim's Icarus simulation can't
* be restarted, so leave here
quit
.endc
.end
