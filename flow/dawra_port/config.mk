# DAWRA interface block

# Name the design and its sources
export DESIGN_NAME = dawra_port
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../../rtl/dawra_port.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc

# Time and repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Size the floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(DESIGN_DIR)/pins.tcl

# Keep the clock tree within fanout 8
# Buffers every 50 um split the upper levels of the tree. At 100 um the root
# buffer drove all sixteen buffers of the next level.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Repair after the tree against port budgets
# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads the
# constraints under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export DAWRA_PORT_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# Route on the cells' grid
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Fill without decap cells
# Fillers go in before detailed routing, so that the router sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/fill.tcl
