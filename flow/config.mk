# bearclk control logic on sky130hd

BEARCLK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BEARCLK_ROOT := $(abspath $(BEARCLK_FLOW)/..)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = bearclk_ctrl
export PLATFORM = sky130hd

# Design sources
export VERILOG_FILES = $(sort $(wildcard $(BEARCLK_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(BEARCLK_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BEARCLK_FLOW)/constraint.sdc

# Leave the fb counter's incrementer to ABC. The kit's half-adder chain gave a 4.89 ns
# minimum fb period at the slow corner after CTS, too close to the 5 ns clock.
export ADDER_MAP_FILE :=

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.50

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Routing
export PRE_GLOBAL_ROUTE_TCL = $(BEARCLK_FLOW)/pin_access.tcl
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -min_access_points 1 -verbose 1

# Per-corner slack after routing
export POST_FINAL_REPORT_TCL = $(BEARCLK_FLOW)/corners.tcl
