modulator transient, -6 dBFS complex tone at 150 kHz
.include ../cells/modulator.spice

.param fclk=13e6 ts={1/fclk} ftone=150e3 amplitude=0.25 cycles=2340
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

* 13 MHz clock at 50 % duty, rising at each sample time so that dout, which changes after the
* falling edge, is settled on the sample grid. the 0.2 ns edges end at source breakpoints just
* before the clock buffer switches, so the simulator times the dac edges to a few picoseconds,
* where 1 ns edges let the buffer switch between 0.2 ns steps of the ramp.
vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n {ts/2-0.2n} {ts})
rclock clock_source clk_in 50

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
* trim code at its power-up value, 12
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 200
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 200
vtrim2 trim2_drive 0 {vdd}
rtrim2 trim2_drive trim2 200
vtrim3 trim3_drive 0 {vdd}
rtrim3 trim3_drive trim3 200
vtrim4 trim4_drive 0 0
rtrim4 trim4_drive trim4 200

xdut vin_i_p vin_i_n vin_q_p vin_q_n vrefp vrefn clk_in dout_i dout_q clk
+ int1_reset int2_reset test_sel test_bit_i test_bit_q trim0 trim1 trim2 trim3 trim4 vcm vdd 0 modulator

.save v(dout_i) v(dout_q) i(vsupply) i(vrefp_source) i(vrefn_source)
.save v(clk_in) v(xdut.d_i) v(xdut.d_i_b) v(xdut.d_q) v(xdut.d_q_b)

* differential integrator outputs, probes for the swing measures only
by1i y1i 0 v=v(xdut.y1_i_p)-v(xdut.y1_i_n)
by1q y1q 0 v=v(xdut.y1_q_p)-v(xdut.y1_q_n)
by2i y2i 0 v=v(xdut.y2_i_p)-v(xdut.y2_i_n)
by2q y2q 0 v=v(xdut.y2_q_p)-v(xdut.y2_q_n)
.save v(y1i) v(y1q) v(y2i) v(y2q)

* steps of at most ts/20. after a quiet stretch of up to 15 ns steps, the first step past the
* clock's rising breakpoint now and then flipped the sr latch and both flip-flop latches at once
* with the clock still low (trapezoidal and gear alike), and the dac switched half a period early.
.tran {ts} {cycles*ts+ts/4} 0 {ts/20}

* the record's window for the measures in the control block, which run on the whole transient: a
* .meas line would be evaluated at the first pause of the bench's progress run, on its first cycles
.csparam vdd_value={vdd}
.csparam record_from={260*ts}
.csparam record_to={cycles*ts}

.option klu
* no device bypass here: it added an in-band floor that took the sndr about 5 db down at tt, and
* 7 to 8 db in the deck before the banks (design notes, device bypass)

.control
run
meas tran supply_avg avg i(vsupply) from=$&record_from to=$&record_to
meas tran refp_avg avg i(vrefp_source) from=$&record_from to=$&record_to
meas tran refn_avg avg i(vrefn_source) from=$&record_from to=$&record_to
meas tran y1i_max max v(y1i) from=$&record_from to=$&record_to
meas tran y1i_min min v(y1i) from=$&record_from to=$&record_to
meas tran y1q_max max v(y1q) from=$&record_from to=$&record_to
meas tran y1q_min min v(y1q) from=$&record_from to=$&record_to
meas tran y2i_max max v(y2i) from=$&record_from to=$&record_to
meas tran y2i_min min v(y2i) from=$&record_from to=$&record_to
meas tran y2q_max max v(y2q) from=$&record_from to=$&record_to
meas tran y2q_min min v(y2q) from=$&record_from to=$&record_to
let power_mw = -1000*(supply_avg*vdd_value+refp_avg*(vdd_value/2+0.5)+refn_avg*(vdd_value/2-0.5))
* peak swing of each path, max(max, -min), as (max - min + |max + min|)/2, then the larger path
let swing_y1_i = (y1i_max-y1i_min+abs(y1i_max+y1i_min))/2
let swing_y1_q = (y1q_max-y1q_min+abs(y1q_max+y1q_min))/2
let swing_y1_v = (swing_y1_i+swing_y1_q+abs(swing_y1_i-swing_y1_q))/2
let swing_y2_i = (y2i_max-y2i_min+abs(y2i_max+y2i_min))/2
let swing_y2_q = (y2q_max-y2q_min+abs(y2q_max+y2q_min))/2
let swing_y2_v = (swing_y2_i+swing_y2_q+abs(swing_y2_i-swing_y2_q))/2
print power_mw
print swing_y1_v
print swing_y2_v
wrdata edges.txt v(clk_in) v(xdut.d_i) v(xdut.d_i_b) v(xdut.d_q) v(xdut.d_q_b)
linearize v(dout_i) v(dout_q)
wrdata bits.txt v(dout_i) v(dout_q)
* batch mode would run the .tran line again after this block
quit
.endc
.end
