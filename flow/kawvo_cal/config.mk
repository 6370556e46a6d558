# ----------------------------------------------------------------------------
# config.mk: ORFS settings of the band-search logic
# ----------------------------------------------------------------------------

export KAWVO_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KAWVO_ROOT := $(abspath $(KAWVO_FLOW_DIR)/../..)
KAWVO_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = kawvo_cal
export DESIGN_NICKNAME = kawvo_cal
export PLATFORM        = sky130hd

# SystemVerilog through slang; the kit's clock gate stays an instance
export VERILOG_FILES      = $(KAWVO_ROOT)/rtl/kawvo_cal.sv
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset after CTS: post_cts.tcl reads it as KAWVO_SDC
export SDC_FILE  = $(KAWVO_FLOW_DIR)/constraint.sdc
export KAWVO_SDC = $(SDC_FILE)

# Repair at both ends: ss 100 C 1.60 V (setup), ff -40 C 1.95 V (hold)
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KAWVO_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(KAWVO_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Margins over the SDC's 5% derate: repair sees estimated RC, the report
# the extracted RC of the routed nets
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN  = 0.2

# Timing repair after the tree, with the SDC read again (propagated clocks)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KAWVO_FLOW_DIR)/post_cts.tcl

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL             = $(KAWVO_FLOW_DIR)/pad_conb.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(KAWVO_FLOW_DIR)/pad_conb.tcl
export PRE_CTS_TCL                      = $(KAWVO_FLOW_DIR)/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(KAWVO_FLOW_DIR)/pad_conb.tcl

# About 370 cells in 7,500 um2 of core: at 55% / 0.75 the router needed
# 25 passes, at 45% / 0.65 it is clean after 4
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.65
