# ------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the sequencer
# ------------------------------------------------------------------------

LAVETS_FLOW := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
LAVETS_ROOT := $(abspath $(LAVETS_FLOW)/..)
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design

export DESIGN_NAME        = lavets_sequencer
export DESIGN_NICKNAME    = lavets_sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(LAVETS_ROOT)/rtl/lavets_sequencer.sv
export SDC_FILE           = $(LAVETS_ROOT)/flow/constraint.sdc
export LAVETS_SDC         = $(LAVETS_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# Slow is the kit's ss view nearest the channel's slow corner (1.62 V,
# -40 C). Fast is the cold ff view, whose cells are quicker than the hot
# one, so it binds hold.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan

export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 10 10 50 50
export PLACE_DENSITY = 0.35

# ---------------------------------------------------------------- clock tree
# The tree is repaired after CTS in a script of its own, which reads the
# SDC again with the clock propagated.

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LAVETS_ROOT)/flow/post_cts.tcl
