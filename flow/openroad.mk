# The column logic through the stock OpenROAD flow on sg13g2_stdcell (DESIGN_CONFIG of ORFS).
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = column_logic
export DESIGN_NICKNAME = column_logic
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/column_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/openroad.sdc

# both library corners are repaired, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN = 0.2

# tracks on the cells' grid, so routing needs less effort
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/openroad_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/openroad_fastroute.tcl

# The stock flow fills after detailed routing, where no router checks the cells' metal,
# so the kit's decap cells are left out and only plain fill goes in.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
