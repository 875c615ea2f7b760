* quadrature bandpass modulator, analog top level

.subckt modulator vin_i_p vin_i_n vin_q_p vin_q_n vrefp vrefn clk_in dout_i dout_q clk
+ int1_reset int2_reset test_sel test_bit_i test_bit_q trim0 trim1 trim2 trim3 trim4 vcm vdd vss

* references and clocks
xbias ibias1 ibias2 ibias3 ibias4 vcm vdd vss bias
xclock clk_in clk clk_b vdd vss clock

* loop filter
xint1 vin_i_p vin_i_n vin_q_p vin_q_n dac_i_p dac_i_n dac_q_p dac_q_n vg_i_p vg_i_n vg_q_p vg_q_n
+ y1_i_p y1_i_n y1_q_p y1_q_n y2_i_p y2_i_n y2_q_p y2_q_n reset1 reset1_b reset2 reset2_b
+ code0 code1 code2 code3 code4 code0_b code1_b code2_b code3_b code4_b vcm ibias1 ibias2 vdd vss integrator1
xint2 y1_i_p y1_i_n y1_q_p y1_q_n dac_i_p dac_i_n dac_q_p dac_q_n y2_i_p y2_i_n y2_q_p y2_q_n
+ reset2 reset2_b code0 code1 code2 code3 code4 code0_b code1_b code2_b code3_b code4_b vcm ibias3 ibias4 vdd vss integrator2

* quantizers and feedback
xquant_i y2_i_p y2_i_n clk clk_b test_bit_i test_sel dout_i d_i d_i_b vdd vss quantizer
xquant_q y2_q_p y2_q_n clk clk_b test_bit_q test_sel dout_q d_q d_q_b vdd vss quantizer
xdac_i d_i d_i_b vrefp vrefn dac_i_p dac_i_n vdd vss feedback_dac
xdac_q d_q d_q_b vrefp vrefn dac_q_p dac_q_n vdd vss feedback_dac

* reset drivers from the test logic
xreset1 int1_reset reset1 reset1_b vdd vss logic_buffer
xreset2 int2_reset reset2 reset2_b vdd vss logic_buffer

* trim code drivers, both integrators' banks
xtrim0 trim0 code0 code0_b vdd vss logic_buffer
xtrim1 trim1 code1 code1_b vdd vss logic_buffer
xtrim2 trim2 code2 code2_b vdd vss logic_buffer
xtrim3 trim3 code3 code3_b vdd vss logic_buffer
xtrim4 trim4 code4 code4_b vdd vss logic_buffer
* wire estimates between the blocks
cw_dac_i_p dac_i_p vss 10f
cw_dac_i_n dac_i_n vss 10f
cw_dac_q_p dac_q_p vss 10f
cw_dac_q_n dac_q_n vss 10f
cw_y1_i_p y1_i_p vss 10f
cw_y1_i_n y1_i_n vss 10f
cw_y1_q_p y1_q_p vss 10f
cw_y1_q_n y1_q_n vss 10f
cw_d_i d_i vss 5f
cw_d_i_b d_i_b vss 5f
cw_d_q d_q vss 5f
cw_d_q_b d_q_b vss 5f
cw_clk clk vss 20f
cw_clk_b clk_b vss 15f
cw_reset1 reset1 vss 10f
cw_reset1_b reset1_b vss 10f
cw_reset2 reset2 vss 10f
cw_reset2_b reset2_b vss 10f
cw_code0 code0 vss 20f
cw_code0_b code0_b vss 20f
cw_code1 code1 vss 20f
cw_code1_b code1_b vss 20f
cw_code2 code2 vss 20f
cw_code2_b code2_b vss 20f
cw_code3 code3 vss 20f
cw_code3_b code3_b vss 20f
cw_code4 code4 vss 20f
cw_code4_b code4_b vss 20f
.ends modulator
