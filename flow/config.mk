# eb_controller on the stock flow

export DESIGN_NAME = eb_controller
export DESIGN_NICKNAME = eb_controller
export PLATFORM = ihp-sg13g2

# every RTL file, read by the slang front end, which defines SYNTHESIS
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/eb_controller.sdc

# floorplan
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.70

# repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too, and a root
# distance of 100 um left 16 loads on the root of this small block.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# At 2.048 MHz small clock buffers meet every slew, and the stock choice
# of buf_8 and buf_16 took more than twice the clock tree's power.
export CTS_BUF_LIST = sg13g2_buf_1 sg13g2_buf_2

# repair after the tree with port budgets taken from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export CONTROLLER_SDC = $(SDC_FILE)

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells placed after detailed routing are not clean, so filler only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
