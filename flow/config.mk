# cal_sar on ihp-sg13g2 at 1 MHz, for the stock OpenROAD flow

FLOW_CONFIG_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR     := $(patsubst %/,%,$(dir $(FLOW_CONFIG_DIR)))

export DESIGN_NAME     = cal_sar
export DESIGN_NICKNAME = cal_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/cal_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc

# The SDC is read again after the clock tree, when SDC_FILE is no longer set
export CAL_SAR_SDC = $(FLOW_CONFIG_DIR)/constraint.sdc

# Liberty
# Timing uses the kit's own views (revision 0.1.4) rather than the platform's copies (0.1.3).
# Slow and fast bracket DVDD at 1.08 V and 1.32 V, and synthesis maps at the slow corner.
KIT_LIB_DIR          = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)
export CORNERS        = slow fast

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cells' pin grid. On the grid, routing takes about a third of the time.
export MAKE_TRACKS   = $(FLOW_CONFIG_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Clock tree
# Liberty allows a fanout of 8, and that binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the clock's mean arrival at the registers, so timing is repaired only
# once the tree exists and the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_CONFIG_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# Fill goes in after detailed routing, so it takes the plain fill cells and none of the platform's decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst slack of each corner into the reports, for flow/run.py
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corner_slack.tcl
