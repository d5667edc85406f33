# ============================================================================
# config.mk  --  stock OpenROAD flow settings of the DWA logic
# ============================================================================

DWA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DWA_ROOT := $(abspath $(DWA_FLOW)/../..)

export DESIGN_NAME     = dwa
export DESIGN_NICKNAME = dwa
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(DWA_ROOT)/rtl/dwa.sv
export SDC_FILE      = $(DWA_FLOW)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The flow repairs one corner unless it is given both
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# About 80 cells need far less, but the power ring needs a core of 100 um or
# more, 20 um inside the die.
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 22.5 22.5 127.5 127.5

# The platform's tracks miss the cells' grid
export MAKE_TRACKS   = $(DWA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(DWA_FLOW)/fastroute.tcl

# Decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# Liberty's fan-out limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# sel drives only the retiming latches beside the block, so a port buffer
# would add its delay to the rotation path and nothing else
export DONT_BUFFER_PORTS = 1
