export DESIGN_NAME = lane_logic
export PLATFORM    = ihp-sg13g2

export LANE_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export LANE_RTL  := $(abspath $(LANE_FLOW)/../rtl)

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(LANE_RTL)/, \
    bit_sync.sv duty_loop.sv prbs7_source.sv preset_search.sv register_block.sv \
    reset_sync.sv sequencer.sv word_gearbox.sv lane_logic.sv)
export SDC_FILE = $(LANE_FLOW)/lane_logic.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the script reads this one
export LANE_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(LANE_FLOW)/tracks.tcl

# clock tree
# the kit's fanout limit of 8 holds on clock nets too, so leaf clusters stay at 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LANE_FLOW)/post_cts.tcl

# routing and fill, without the platform's decap cells
export FASTROUTE_TCL = $(LANE_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# threads
export NUM_CORES ?= 2
