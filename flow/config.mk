PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = col_cal
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/col_cal.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/col_cal.sdc

# abc reads the target in ps; the SDC gives ns
export ABC_CLOCK_PERIOD_IN_PS = 50000

# corners
# The platform ships only the typical view. The kit's ss view at 100 C and 1.60 V lies just beyond the logic's
# slow end (1.62 V, 85 C), and its ff view at -40 C and 1.95 V is the fastest it has, 30 mV short of 1.98 V.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75

# Port delays follow the mean clock arrival, which exists only once the tree is built. The stock repair after
# the tree is skipped, and flow/post_cts.tcl reads the SDC again and repairs against the new budgets. The flow
# unsets SDC_FILE before that step, so the hook takes the path under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export COL_CAL_SDC = $(SDC_FILE)

# tie-cell padding at each legalisation
export PRE_DETAIL_PLACE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/tie_padding.tcl
