# ==============================================================================
# config.mk        ORFS configuration of the logic on sky130hd
# ==============================================================================

MENIP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = menip_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(addprefix $(MENIP_ROOT)/,$(shell cat $(MENIP_ROOT)/rtl/sources.f))
export SDC_FILE           = $(MENIP_ROOT)/rtl/menip_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's full-adder map builds the error counters as ripple chains
# of fa_1, about 0.9 ns a bit at the slow corner, so ABC maps the adders.
export ADDER_MAP_FILE    :=

# CI runs this beside the lane benches on eight cores. The detailed router
# takes most of the flow's time and scales with the threads it gets.
export NUM_CORES          = 6

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------------------

# The detailed router's met1 shorts sat on the pins of abutting narrow
# gates (nand2_1, o21ai_0, a21oi_1), where neighbouring nets met on the
# middle tracks of the row. Two free sites on each side of every cell leave
# room to reach each pin, and pin access then checks one cell at a time
# instead of rows of abutting cells. The density makes room for the padding.
export CORE_UTILIZATION                   = 35
export PLACE_DENSITY                      = 0.65
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

export HOLD_SLACK_MARGIN                  = 0.10
# Extraction after routing came out 0.12 ns worse than the global route's
# estimate on the APB read path, so repairs keep 0.25 ns in hand.
export SETUP_SLACK_MARGIN                 = 0.25

# The routability loop of global placement ran to its limit of 26
# inflations short of its default target, which took most of the placer's
# five minutes. It reaches 1.10 by its fourth inflation.
export GLOBAL_PLACEMENT_ARGS = -routability_target_rc_metric 1.10

# The stock antenna repair after global routing is replaced by antennas.tcl.
export SKIP_ANTENNA_REPAIR                = 1
export DETAILED_ROUTE_END_ITERATION       = 30

# ------------------------------------------------------------------------------
# Hooks
# ------------------------------------------------------------------------------

export PRE_DETAIL_PLACE_TCL   = $(MENIP_ROOT)/flow/ties.tcl
export PRE_CTS_TCL            = $(MENIP_ROOT)/flow/ties.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(MENIP_ROOT)/flow/route.tcl
export POST_GLOBAL_ROUTE_TCL  = $(MENIP_ROOT)/flow/antennas.tcl
export POST_FINAL_REPORT_TCL  = $(MENIP_ROOT)/flow/corners.tcl
