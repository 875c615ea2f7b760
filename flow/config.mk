export DESIGN_NAME = test_mode
export PLATFORM    = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(PROJECT_ROOT)/logic/test_mode.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# abc's target in ps, given here because the flow's own parse of the SDC misses a period set by variable
export ABC_CLOCK_PERIOD_IN_PS = 76920

# the kit's files nearest the product's 1.62 to 1.98 V and -40 to 125 C: ss at 1.60 V and ff at
# 1.95 V and -40 C, the highest voltage it has. At 1.60 V the ss cells are slower at -40 C than at
# 100 C, the hottest file (temperature inversion), so the slow corner is the cold one.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55

export DETAILED_ROUTE_END_ITERATION = 30
