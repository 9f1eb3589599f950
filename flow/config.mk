# gigainject controller on ASAP7
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM = asap7
export DESIGN_NAME = gigainject_ctrl
export DESIGN_NICKNAME = gigainject_ctrl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/gigainject_ctrl.sdc

# RVT cells, with LVT and SLVT where repair needs speed
export ASAP7_USE_VT = RVT LVT SLVT

# slow Liberty for synthesis, both corners for repair and sign-off
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan, in um
export DIE_AREA = 0 0 30 30
export CORE_AREA = 1.08 1.08 28.92 28.92
export PLACE_DENSITY = 0.55

export HOLD_SLACK_MARGIN = 15
export SETUP_SLACK_MARGIN = 10

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl

# Four threads take the flow from 14.8 to 6.9 minutes of wall time at the same CPU
# time, with the same placement, routes and slacks (runs of 2026-12-24), and the flow
# fault then no longer sets how long the faults take.
export NUM_CORES = 4
export CTRL_SDC = $(FLOW_DIR)/gigainject_ctrl.sdc

# The global route stage already finds the pin access points, and the detailed
# router takes them from its database in place of a second search (about 100 s
# on one thread). The other arguments are the flow's own defaults.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# clock skew is reported at every stage from CTS on, and no figure reads it
export REPORT_CLOCK_SKEW = 0
