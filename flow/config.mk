# rx_logic through the stock OpenROAD flow on sky130hd
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design and sources
export DESIGN_NAME = rx_logic
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/rx_logic_pkg.sv \
  $(filter-out %/rx_logic_pkg.sv,$(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv)))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Without -noabc the generic abc pass turns the adders into ripple chains. The
# platform's full-adder map gives ripple chains of fa cells too, so ABC maps the adders.
export SYNTH_ARGS = -noabc
export ADDER_MAP_FILE :=
export SYNTH_HIERARCHICAL = 1

# Slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45

# Repair margins
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Detailed router's seed
export OR_SEED = 42

# Per-corner slack beside the stock final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
