export DESIGN_NAME = conversion_control
export DESIGN_NICKNAME = conversion_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/conversion_control.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = CYCLES_LOG2 12
export SDC_FILE = $(DESIGN_DIR)/conversion_control.sdc

# CORNERS
# The kit's own Liberty, so that the flow repairs against the views that the
# timing figures are read from.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Plain fill, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
