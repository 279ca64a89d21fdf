export DESIGN_NAME = ragwort_ctrl
export PLATFORM    = sky130hd

RAGWORT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export WORK_HOME ?= $(RAGWORT_ROOT)/build/flow/orfs

# sources, from the list that the logic bench simulates
export VERILOG_FILES := $(shell cd $(RAGWORT_ROOT) && python3 -c "from ragwort.logic import sources; print(*sources())")
export SYNTH_HDL_FRONTEND = slang
# The platform's adder map builds every adder as a ripple chain of ha and fa
# cells, too slow for the divider's counter at the slow corner.
export ADDER_MAP_FILE :=

export SDC_FILE = $(RAGWORT_ROOT)/flow/ragwort_ctrl.sdc
# SDC_FILE is gone by the time the hooks run
export RAGWORT_SDC = $(SDC_FILE)

# timed and repaired at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50

# repair after the tree, with the port budgets taken against it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RAGWORT_ROOT)/flow/post_cts.tcl

# routing
export FASTROUTE_TCL = $(RAGWORT_ROOT)/flow/fastroute.tcl
export OR_SEED = 1

# each corner's slack and the unconstrained endpoints
export POST_FINAL_REPORT_TCL = $(RAGWORT_ROOT)/flow/final_corners.tcl
