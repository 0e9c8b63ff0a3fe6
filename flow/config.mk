# Control logic piafrac_ctrl through the stock OpenROAD flow on IHP SG13G2.
# flow/run.sh passes this file as DESIGN_CONFIG; everything the flow writes goes
# to build/flow/, outside the sources.

export DESIGN_NAME     = piafrac_ctrl
export DESIGN_NICKNAME = piafrac_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# SYNTHESIS
# Every module under rtl/ except the co-simulation wrapper, read at once by the
# slang front end that is built into Yosys.
export VERILOG_FILES      = $(filter-out $(RTL_DIR)/mash111_cosim.sv,$(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/piafrac_ctrl.sdc
# The SDC is sourced again after the clock tree (post_cts.tcl), where the flow
# has already dropped SDC_FILE; this name carries it there.
export PIAFRAC_SDC        = $(SDC_FILE)

# CORNERS
# The flow repairs and reports both corners in one session: slow (1.08 V,
# 125 C) for setup and fast (1.32 V, -40 C) for hold. The typical view stays the
# synthesis library.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
# Half of each bin for cells, not 0.60: every Metal1 pin lands on Metal2 by a
# Via1, and at 0.60 the cells packed the middle of the core, where most of the
# detailed router's Metal2 violations were. The core at 40% has the room.
export PLACE_DENSITY    = 0.50

# TIMING REPAIR
# Hold is repaired to 100 ps above zero so that the routed parasitics, which
# repair only estimates, leave the fast corner positive.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree: leaves get clusters of 8 at most,
# and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# Timing repair after the tree runs in post_cts.tcl, once the SDC is sourced
# again with the tree built, so that the port budgets count from the measured
# clock arrival at the registers.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ROUTING
# The stock tracks miss the cells' grid: 0.48 um in x and 0.42 um in y on
# Metal1 to Metal5, and a 0.3 layer adjustment for the global router, 0.8 on
# Metal2, which the cells' pins take (fastroute.tcl).
export MAKE_TRACKS  = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# FILL
# Filler cells only: the decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORT
# The worst setup and hold paths at each corner, appended to the final report.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_corners.tcl
