current_design test_mode

set clock_period 76.92
set tester_budget [expr {0.25 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# comparator decisions, launched by the retiming flip-flops on the falling edge
set comparator_inputs [get_ports {cmp_i cmp_q}]
set_input_delay -clock clk -clock_fall -max 3.0 $comparator_inputs
set_input_delay -clock clk -clock_fall -min 0.5 $comparator_inputs

# tester
set tester_inputs [get_ports {rst_n test_en trim_en trim_load trim_in[*]}]
set_input_delay -clock clk -max $tester_budget $tester_inputs
set_input_delay -clock clk -min 0.0 $tester_inputs

set tester_outputs [get_ports {count[*] if_negative done timeout trim[*] trim_fail}]
set_output_delay -clock clk -max $tester_budget $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs

# test bits are taken by the quantizer's test-bit flip-flops on the falling edge, and the
# resets and the test select must have settled by the same edge
set analog_outputs [get_ports {int1_reset int2_reset test_sel dac_i dac_q}]
set_output_delay -clock clk -clock_fall -max 3.0 $analog_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $analog_outputs
