# HELDA control, stock OpenROAD flow

HELDA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
HELDA_FLOW := $(HELDA_ROOT)/flow

export DESIGN_NAME = helda_ctrl
export DESIGN_NICKNAME = helda_ctrl
export PLATFORM = ihp-sg13g2

# design
export VERILOG_FILES = $(HELDA_ROOT)/rtl/helda_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HELDA_FLOW)/constraint.sdc

# repair and report both corners of the platform's Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.02

# The control sits beside the macro, so its ports need no buffers of their own. Port buffers
# would add a stage to the access path and about 340 transistors to every whole-macro run.
export DONT_BUFFER_PORTS = 1

# Repair GO's hold check with buffers. One delay cell there held GO about 0.9 ns behind the
# addresses at ss and put the read access past 4 ns.
export DONT_USE_CELLS = sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# align the routing tracks with the cells' grid, which the platform's own tracks miss
export MAKE_TRACKS = $(HELDA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HELDA_FLOW)/fastroute.tcl

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break rule M1.b, so fill with fill cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
