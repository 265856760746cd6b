# ORFS set-up of the Kadwell logic on sky130hd, read through DESIGN_CONFIG

KADWELL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = kadwell_logic
export DESIGN_NICKNAME = kadwell_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(KADWELL_FLOW)/../rtl/kadwell_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KADWELL_FLOW)/kadwell_logic.sdc

# Repair at the slowest and the fastest library; the bench times all four
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# The port budgets count from the built tree's mean arrival, so timing is
# repaired after the tree in post_cts.tcl, which reads the SDC again under a
# name of our own because the flow unsets SDC_FILE at that stage.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KADWELL_FLOW)/post_cts.tcl
export KADWELL_SDC = $(SDC_FILE)
export PRE_GLOBAL_ROUTE_TCL = $(KADWELL_FLOW)/derate.tcl

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
