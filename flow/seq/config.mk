export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = ihp-sg13g2

SEQ_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT := $(abspath $(SEQ_FLOW)/../..)
SEQ_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# The flow places the netlist that yosys makes for the gate-level benches, so
# what is routed is what was simulated, clock gate and delay cells as mapped.
export SYNTH_NETLIST_FILES = $(SEQ_ROOT)/build/seq/seq_cells.v
export SDC_FILE = $(SEQ_FLOW)/constraint.sdc
export SEQ_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_KIT)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_KIT)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(SEQ_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW)/fastroute.tcl
export PRE_GLOBAL_PLACE_TCL = $(SEQ_FLOW)/keep.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW)/post_cts.tcl

# route
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
