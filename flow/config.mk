FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME = hub_match_logic
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/hub_match_decoder.sv \
                       $(PROJECT_DIR)/rtl/hub_match_encoder.sv \
                       $(PROJECT_DIR)/rtl/hub_match_logic.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# The flow unsets SDC_FILE after synthesis, so the clock hook finds the constraints under this name.
export HUB_MATCH_SDC = $(SDC_FILE)

# CORNERS
# The kit's own Liberty, which is a later revision than the platform's copy.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN
# The platform's power ring and straps need this much room around so small a core.
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 20 20 100 100

export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# TIMING REPAIR
# The ports face the macro's own drivers and loads, which the SDC models, so no port buffers are added.
export DONT_BUFFER_PORTS  = 1
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/restore_clock.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
