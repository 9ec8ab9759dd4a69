# ============================================================================
# config.mk  Stock OpenROAD flow settings for the sequencer
# ============================================================================

AROSH_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
AROSH_KIT  := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = arosh_seq
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(AROSH_FLOW)/../rtl/arosh_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(AROSH_FLOW)/arosh_seq.sdc

# The flow reads the SDC's period as picoseconds for ABC, and 10.0 there
# would ask for 10 ps, so the period is given here in picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Synthesis maps onto the typical view, and placement, clock tree and routing
# repair against the slow and fast views. The slow view at 1.60 V lies below
# the channel's 1.7 V, because the kit has no hot slow view nearer to it.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(AROSH_KIT)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(AROSH_KIT)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 4
export PLACE_DENSITY     = 0.50
