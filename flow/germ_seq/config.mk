export DESIGN_NAME = germ_seq
export PLATFORM    = ihp-sg13g2

GERM_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(abspath $(GERM_FLOW_DIR)/../../rtl/germ_seq.sv)
export SDC_FILE      = $(GERM_FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 2000

# 1.5 V libraries
# The sequencer sits on the macro's analog supply, so the platform's 1.2 V
# views are replaced by the kit's 1.35 V slow and 1.65 V fast corners.
GERM_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(GERM_LIB_DIR)/sg13g2_stdcell_slow_1p35V_125C.lib
export FAST_LIB_FILES = $(GERM_LIB_DIR)/sg13g2_stdcell_fast_1p65V_m40C.lib
export TYP_LIB_FILES  = $(GERM_LIB_DIR)/sg13g2_stdcell_typ_1p50V_25C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)
export PWR_NETS_VOLTAGES = VDD 1.5

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# routing
# The platform's tracks miss the cells' pins. run.tcl writes tracks on the
# cells' own 0.48 um by 0.42 um grid into the work folder.
export MAKE_TRACKS = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# timing repair
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Decap cells break M1.b of the kit's deck, so rows are filled with plain fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
