LOGIC_SOURCES := logic/test_mode.sv

.PHONY: logic logic-bench

logic: build/logic/test_mode.vvp

build/logic/test_mode.vvp: logic/test_mode_cosim.sv $(LOGIC_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s test_mode_cosim -o $@ $^

build/logic/test_mode_tb.vvp: logic/test_mode_tb.sv $(LOGIC_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s test_mode_tb -o $@ $^

logic-bench: build/logic/test_mode_tb.vvp
	vvp -n $<
