# ----------------------------------------------------------------------------
# config.mk    SAR logic on ihp-sg13g2, ORFS configuration
# ----------------------------------------------------------------------------
FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = sar
export DESIGN_NICKNAME = sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(FLOW_DESIGN_DIR)/../rtl/sar.sv
export SDC_FILE        = $(FLOW_DESIGN_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The platform's power ring needs a core of 100 um and 20 um around it.
export DIE_AREA        = 0 0 140 140
export CORE_AREA       = 20 20 120 120
export PLACE_DENSITY   = 0.40

# ----------------------------------------------------------------------------
# Corners and repair
# ----------------------------------------------------------------------------
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
