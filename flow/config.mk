# Isspra self-test counter on sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = isspra_selftest
export DESIGN_NICKNAME = isspra_selftest
export PLATFORM = sky130hd

# Read the design
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/isspra_selftest.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/isspra_selftest.sdc
export SYNTH_HDL_FRONTEND = slang

# Leave the count's incrementer to ABC. The platform's half-adder map gives
# a ripple chain that misses 4 ns at ss_100C_1v60.
export ADDER_MAP_FILE :=

# Time both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# Report each corner after routing
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_report.tcl
