# ermdutysynth logic on sky130hd

# benches/flow.py runs this configuration stage by stage with make -C $FLOW_HOME, with
# WORK_HOME in its own work folder and NUM_CORES = 2, then times the routed block itself
# with flow/corner_sta.tcl. Run it with: python3 benches/flow.py --work DIR

FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
CELL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME     = ermdutysynth_logic
export DESIGN_NICKNAME = ermdutysynth_logic
export PLATFORM        = sky130hd

# Read the SystemVerilog with the slang frontend built into Yosys
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraints.sdc

# Let ABC build the fb counter's incrementer, whose half-adder chain misses 3.21 ns at the slow corner
export ADDER_MAP_FILE :=

# Floorplan
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# Repair at the slow and the fast corner
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree against port budgets taken from the built tree.
# The flow unsets SDC_FILE by then, so the constraints travel under a name of their own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export ERMDUTYSYNTH_SDC       = $(FLOW_DIR)/constraints.sdc

# Pad the tie cells before every legalisation
export PRE_DETAIL_PLACE_TCL  = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL           = $(FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(FLOW_DIR)/tie_padding.tcl
