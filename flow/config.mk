# ============================================================================
#  config.mk  stock OpenROAD flow settings for lomvco_cal
# ============================================================================
# make runs in $(FLOW_HOME), so paths count from this file's folder.

LOMVCO_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LOMVCO_ROOT := $(patsubst %/,%,$(dir $(LOMVCO_FLOW)))
LOMVCO_LIBS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------------------
#  Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = lomvco_cal
export PLATFORM           = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(LOMVCO_ROOT)/rtl/lomvco_cal.sv
export SDC_FILE           = $(LOMVCO_FLOW)/lomvco_cal.sdc

# ABC maps for clk_div, the faster clock. The platform would take the first
# period in the SDC, which is clk_ref's.
export ABC_CLOCK_PERIOD_IN_PS = 2500

# ----------------------------------------------------------------------------
#  Corners and repair
# ----------------------------------------------------------------------------

# Both sign-off corners from the kit, so that the flow repairs setup at the
# slow one and hold at the fast one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LOMVCO_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LOMVCO_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(LOMVCO_LIBS)/sg13g2_stdcell_typ_1p20V_25C.lib

export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN  = 0.15

# ----------------------------------------------------------------------------
#  Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------------
#  Clock tree
# ----------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the tree's leaves and root as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
#  Routing and fill
# ----------------------------------------------------------------------------

export MAKE_TRACKS   = $(LOMVCO_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LOMVCO_FLOW)/fastroute.tcl

# Fill cells alone, because the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
