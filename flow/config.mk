# ============================================================================
# config.mk  ORFS settings of the frequency counter on ihp-sg13g2
# ============================================================================

FLOW_SOURCE := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

# ---------------------------------------------------------------- design
export DESIGN_NAME        = fcount
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(FLOW_SOURCE)/fcount.sv
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform takes the period for ABC from the first clock in the SDC,
# which is the slow reference. Synthesis must aim at the fdiv counter.
export ABC_CLOCK_PERIOD_IN_PS = 6250

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70
export MAKE_TRACKS      = $(FLOW_SOURCE)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_SOURCE)/fastroute.tcl

# ---------------------------------------------------------------- clock tree
# Liberty limits every net to a fanout of 8, the clock tree included. At
# 100 um between buffers the root of refclk drove 16 buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ---------------------------------------------------------------- route
# Fill goes in after detailed routing, which never saw it. Decap cells
# carry Metal1 inside the row, so only the plain fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
