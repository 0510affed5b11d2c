export CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(CTRL_FLOW_DIR)))

export DESIGN_NAME = ctrl
export PLATFORM    = sky130hd
export WORK_HOME   = $(PROJECT_DIR)/build/flow
export NUM_CORES   = 2

# RTL
# ctrl.sv is SystemVerilog (int parameters, $clog2 in a localparam, casts), read by slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW_DIR)/ctrl.sdc
# ABC reads its target in ps; the flow would take the SDC's 62.5 (ns) as ps
export ABC_CLOCK_PERIOD_IN_PS = 62500

# CORNERS
# The flow repairs both corners, not the typical one alone. Slow is ss at 1.60 V and 100 C, fast
# is ff at 1.95 V and -40 C: the kit's Liberty closest to the specification's ss corners (1.62 V,
# up to 85 C) and ff corners (1.98 V, down to -40 C).
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# TIMING REPAIR
# The SDC's port delays count from the registers' mean clock arrival once the tree is built, so
# the timing repair of the CTS stage runs in flow/post_cts.tcl after the SDC is read again. The
# flow unsets SDC_FILE before that stage, hence a name of the project's own.
export CTRL_SDC = $(CTRL_FLOW_DIR)/ctrl.sdc
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# conb_1 beside some cells breaks npc.2: pad it before each legalisation
export PRE_DETAIL_PLACE_TCL = $(CTRL_FLOW_DIR)/pad_conb.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(CTRL_FLOW_DIR)/pad_conb.tcl
export PRE_CTS_TCL = $(CTRL_FLOW_DIR)/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CTRL_FLOW_DIR)/pad_conb.tcl

# REPORTS
# the worst slack of each corner beside the final report
export POST_FINAL_REPORT_TCL = $(CTRL_FLOW_DIR)/corner_slack.tcl
