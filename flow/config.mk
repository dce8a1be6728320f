# ======================================================================
# config.mk : OpenROAD flow settings of huadq_logic on asap7
# ======================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM           = asap7
export DESIGN_NAME        = huadq_logic
export DESIGN_NICKNAME    = huadq_logic
export ASAP7_USE_VT       = LVT

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20

# ----------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------

export CORE_UTILIZATION   ?= 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      ?= 0.60

# ----------------------------------------------------------------------
# Run time
# ----------------------------------------------------------------------
# Timing-driven placement and the repair after global routing are left
# out for run time. The clock tree stage still repairs setup and hold at
# both corners, and the bench times the routed design itself, so the
# flow's own metric reports add nothing. The floorplan's repair of the
# unplaced netlist chased the reset's unbuffered fanout for 75 s, so
# ABC's buffers are removed instead and placement buffers afresh.

export REMOVE_ABC_BUFFERS      ?= 1
export GPL_TIMING_DRIVEN       ?= 0
export GPL_ROUTABILITY_DRIVEN  ?= 0
export SKIP_INCREMENTAL_REPAIR ?= 1
export SKIP_REPORT_METRICS     ?= 1

# Every register with a reset is the kit's DFFASRHQNx1, whose set input
# is tied high. One tie cell for each of its 1,019 set pins would add as
# many cells and nets to place and route, so the flow keeps synthesis's
# single tie.
export SKIP_REPAIR_TIE_FANOUT  ?= 1

# Global routing leaves most of M2 to the cells' pins (design note 15.11).
export PRE_GLOBAL_ROUTE_TCL    ?= $(FLOW_DIR)/global_route.tcl

# Global routing already finds the pin access points and keeps them in
# its database, so detailed routing reuses them instead of spending a
# second pin access on the same placement.
export DETAILED_ROUTE_ARGS     ?= -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# One free site on each side of every cell at detailed placement leaves
# the router room for M2 pin access between neighbours.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT ?= 1
