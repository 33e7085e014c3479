SAR_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SAR_ROOT     := $(patsubst %/,%,$(dir $(SAR_FLOW_DIR)))
STDCELL_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# DESIGN
export DESIGN_NAME        = sar_search
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(SAR_ROOT)/rtl/sar_search.sv
export SDC_FILE           = $(SAR_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN
# The core is sized for the platform's power grid, not for the logic. pdngen
# needs 54 um of core, from its 13.6 um offset, to fit one TopMetal strap pair.
# The margins are a little wider than the platform's 17.5 um so that the pins
# have room to cross the ring's via stacks. At 17.5 um a Metal3 spacing error
# beside the clk pin took the router 19 iterations. Every corner lies on the
# site and row grid, so nothing is snapped.
export DIE_AREA  = 0 0 96.48 94.5
export CORE_AREA = 19.68 18.9 76.8 75.6
export PLACE_DENSITY = 0.60
export MAKE_TRACKS   = $(SAR_FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty limits every net, the clock included, to a fanout of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR AND ROUTING
export HOLD_SLACK_MARGIN = 0.1
export FASTROUTE_TCL     = $(SAR_FLOW_DIR)/fastroute.tcl
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2  # no decap cells
