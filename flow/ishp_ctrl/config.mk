export DESIGN_NAME = ishp_ctrl
export PLATFORM    = ihp-sg13g2

ISHP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ISHP_ROOT := $(abspath $(ISHP_FLOW)/../..)

export VERILOG_FILES = $(ISHP_ROOT)/rtl/ishp_ctrl.sv
export SDC_FILE      = $(ISHP_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's own Liberty, as timed after routing
PDK_ROOT ?= /opt/pdk
ISHP_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(ISHP_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(ISHP_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(ISHP_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# SDC_FILE is unset after synthesis, so the step after the tree reads this one
export ISHP_SDC_FILE = $(SDC_FILE)

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.65
export MAKE_TRACKS      = $(ISHP_FLOW)/make_tracks.tcl

# CLOCK TREE
# Liberty allows a fanout of 8, the tree included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ISHP_FLOW)/post_cts.tcl

# TIMING REPAIR AT BOTH CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(ISHP_FLOW)/fastroute.tcl

# FILL, WITHOUT DECAP CELLS
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
