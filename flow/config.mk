#==============================================================================
# config.mk -- sequencer through the stock sky130hd flow
#==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

#------------------------------------------------------------------------------
# Design
#------------------------------------------------------------------------------

export DESIGN_NAME     = seclift_seq
export DESIGN_NICKNAME = seclift_seq
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(ROOT_DIR)/rtl/seclift_seq.sv
export SDC_FILE        = $(FLOW_DIR)/seclift_seq.sdc

#------------------------------------------------------------------------------
# Corners
#------------------------------------------------------------------------------

# The flow repairs setup and hold at both views. Slow is the kit's ss view
# nearest the slow corner (-40 C, 1.62 V). Fast is ff at -40 C rather than
# 100 C, because the flip-flops are quickest there and hold binds on them.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The bench times the routed block with a 5 % derate, which the margin covers
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

#------------------------------------------------------------------------------
# Floorplan and placement
#------------------------------------------------------------------------------

# About 25 cells. The core is sized for the met4 and met5 straps, which are
# 27 um apart, rather than for the cells.
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.3

#------------------------------------------------------------------------------
# Routing
#------------------------------------------------------------------------------

export OR_SEED = 1
