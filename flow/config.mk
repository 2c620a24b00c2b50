# Sequencer on the stock OpenROAD flow

export FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_SOURCE)/../rtl/sar_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/sar_logic.sdc

# The cts stage drops SDC_FILE, so the post-tree hook reads the SDC under this name
export SEQUENCER_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_SOURCE)/make_tracks.tcl
export LAYER_PARASITICS_FILE = $(FLOW_SOURCE)/parasitics.tcl

# clock tree, repaired once the tree is built
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 40
# The registers spread over only about 110 um, so the usual 50 to 200 um put
# no buffer below the root, which then drove all 16 leaves against the
# kit's fanout limit of 8.
export CTS_BUF_DISTANCE = 40
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# routing
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export NUM_CORES = 2
