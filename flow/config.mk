# kaomul_logic on the stock ORFS flow, sky130hd. Run by flow/run.sh.
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KAOMUL_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kaomul_logic
export DESIGN_NICKNAME = kaomul_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(KAOMUL_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/kaomul_logic.sdc

# The flow unsets SDC_FILE before the tree is built, so the hook takes it by this name.
export KAOMUL_SDC = $(FLOW_DIR)/kaomul_logic.sdc

# Slow and fast corners
# The kit has no 125 C library. ss at 1.60 V and 100 C lies below the project's ss supply
# of 1.71 V, and ff at 1.95 V and -40 C above its ff corner of 1.89 V at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Timing repair
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Setup and hold at each corner after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
