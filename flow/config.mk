# ---------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the controller
# ---------------------------------------------------------------------------

FLOW_DIR    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---- Design ----

export DESIGN_NAME        = ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform reads the period out of the SDC, and cannot follow a Tcl
# variable there.
export ABC_CLOCK_PERIOD_IN_PS = 25000

# ---- Corners ----

# Repair runs at both corners that are signed off, from the kit's own
# Liberty (a newer revision than the platform's copy).
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# ---- Floorplan ----

# The stock grid needs a core 54 um wide for its pair of TopMetal straps,
# and CORE_MARGIN (17.5 um) around it holds the power ring.
export DIE_AREA  = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5

export PLACE_DENSITY = 0.5

# ---- Clock tree ----

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- Routing ----

# The platform's tracks miss the cell grid, which slows the router.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Constraints read again after global route
export CTRL_SDC_FILE         = $(SDC_FILE)
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/post_global_route.tcl

# Decap cells are left out because the stock step places them after the
# detailed route, where they break it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
