flow_dir := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = velkick_seq
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(flow_dir)/../rtl/velkick_seq.sv
export SDC_FILE      = $(flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is erased before the tree is built, so the post-CTS hook reads the path from here
export VELKICK_SDC = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(flow_dir)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree, so leaves hold 8 sinks at most
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays are measured from the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# ROUTING
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# FILL, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
