# test_ctrl through the kit's stock OpenROAD flow; flow/run.sh passes this file as DESIGN_CONFIG
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = test_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/test_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The power ring wants a core of about 100 um, 20 um inside the die. The core origin sits on
# the 0.48 x 0.42 um routing grid, so the cells' pins fall on the tracks of flow/make_tracks.tcl.
export DIE_AREA = 0 0 141.12 142.38
export CORE_AREA = 20.16 20.16 120.96 122.22

export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b of the kit's DRC deck, so only fill cells fill the rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1

export OR_SEED = 1
