# ==============================================================================
# config.mk : encoder design settings for the stock flow
# ==============================================================================

HABIX_FLOW := $(realpath $(dir $(DESIGN_CONFIG)))
HABIX_ROOT := $(realpath $(HABIX_FLOW)/..)
HABIX_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = habix_encoder
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(HABIX_ROOT)/rtl/habix_encoder.sv
export SDC_FILE           = $(HABIX_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
# With the stock adder map and maj3 cells the count missed setup at
# ss_n40C_1v60 by 1.81 ns (a scratch run of flow/run.sh on a copy), so the sum
# is left to abc as gates, timed at tt for half the period. The kit's DRC
# exclusion list is kept out too, because the stock platform leaves its _0
# sizes in.

export ADDER_MAP_FILE         :=
export ABC_CLOCK_PERIOD_IN_PS = 2500
export DONT_USE_CELLS        += $(shell cat $(PDK_ROOT)/sky130A/libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells) \
                                sky130_fd_sc_hd__maj3_* sky130_fd_sc_hd__xor3_* sky130_fd_sc_hd__xnor3_*

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HABIX_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(HABIX_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export DIE_AREA           = 0 0 50 50
export CORE_AREA          = 5 5 45 45

# THERM is driven by the slices' own output inverters, so no port gets a buffer.
export DONT_BUFFER_PORTS  = 1

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
# The stock repair after the tree runs before the port delays refer to the
# registers' clock, so it is skipped and post_cts.tcl repairs once the SDC is
# read again with the tree built.

export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HABIX_FLOW)/post_cts.tcl
export HABIX_SDC              = $(HABIX_FLOW)/constraint.sdc
