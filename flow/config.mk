# wake_seq through the stock OpenROAD flow, ihp-sg13g2
export DESIGN_NAME = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ROMTIA_ROOT)/rtl/wake_seq.sv
export SDC_FILE = $(ROMTIA_ROOT)/flow/constraint.sdc
export ROMTIA_SDC = $(SDC_FILE)

# floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.4
export MAKE_TRACKS = $(ROMTIA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ROMTIA_ROOT)/flow/fastroute.tcl

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# start path
# The start gate and its two nets are marked dont_touch before the floorplan,
# and no port gets a buffer, so start_req reaches start through that gate alone.
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(ROMTIA_ROOT)/flow/start_path.tcl

# clock tree
# The tree is built on the gated clock alone. clk runs on in power-down, so it
# reaches the clock gate and the pd register with no buffer between.
export CTS_ARGS = -clk_nets awake_clk -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers 100 -sink_clustering_size 8
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ROMTIA_ROOT)/flow/post_cts.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
