# ------------------------------------------------------------------
# config.mk   sequencer on the stock sky130hd flow
# ------------------------------------------------------------------
SEQUENCER_FLOW := $(dir $(abspath $(DESIGN_CONFIG)))
SKY130_HD_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

# ------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(abspath $(SEQUENCER_FLOW)../rtl/sequencer.sv)
export SDC_FILE           = $(SEQUENCER_FLOW)constraint.sdc
export SEQUENCER_SDC      = $(SEQUENCER_FLOW)constraint.sdc

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------
# The kit has no view at 1.71 V or 1.89 V, so the slow corner is read
# at 1.60 V and the fast one at 1.95 V. At each supply the -40 C view
# gave the smaller slack on this block (setup at 1.60 V, hold at 1.95 V).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.55

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_FLOW)post_cts.tcl

export PRE_DETAIL_PLACE_TCL = $(SEQUENCER_FLOW)pad_ties.tcl
export PRE_CTS_TCL          = $(SEQUENCER_FLOW)pad_ties.tcl
export PRE_GLOBAL_ROUTE_TCL = $(SEQUENCER_FLOW)pad_ties.tcl

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT    = 100

export OR_SEED = 1
