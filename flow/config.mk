# wake_seq on the stock ORFS flow for ihp-sg13g2

SCHWAKE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
SCHWAKE_FLOW := $(SCHWAKE_ROOT)/flow

export DESIGN_NAME = wake_seq
export PLATFORM = ihp-sg13g2

# Sources
# slang reads the SystemVerilog with the clock gate as a black box, and the canonicalize hook maps
# that box onto sg13g2_lgcp_1 with the cell file of our own synthesis.
export VERILOG_FILES = $(SCHWAKE_ROOT)/rtl/wake_seq.sv
export SDC_FILE = $(SCHWAKE_FLOW)/wake_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_BLACKBOXES = wake_seq_clock_gate
export SYNTH_CANONICALIZE_TCL = $(SCHWAKE_FLOW)/clock_gate.tcl
export SCHWAKE_CELLS = $(SCHWAKE_ROOT)/syn/wake_seq_cells.v

# The platform appends sg13g2_lgcp_1 to DONT_USE_CELLS, and the design's clock gate is that cell.
# override sets the list to the platform's other entries, because its += would add the cell back.
override DONT_USE_CELLS = sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2
export DONT_USE_CELLS

# Corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The platform's power ring takes 16.5 um outside the core, so the core starts 20 um in.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(SCHWAKE_FLOW)/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(SCHWAKE_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Runs
export NUM_CORES = 2
export OR_SEED = 1
