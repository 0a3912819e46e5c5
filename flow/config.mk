# Wake-up sequencer in the OpenROAD flow on sky130hd
ifeq ($(BEALOOP_ROOT),)
BEALOOP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif
export BEALOOP_ROOT
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = sky130hd

# On every core the first global placement alone took 144 CPU-seconds for 50 cells.
export NUM_CORES = 1

export VERILOG_FILES = $(BEALOOP_ROOT)/rtl/wake_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BEALOOP_ROOT)/flow/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the constraints go under a name of our own.
export SEQUENCER_SDC = $(SDC_FILE)

# The kit's Liberty nearest the 1.62 to 1.98 V supply. At 1.60 V, -40 C is slower than 100 C,
# and at 1.95 V it leaves less hold slack.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 6 6 54 54
export PLACE_DENSITY = 0.5

# timing repair after the tree, with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BEALOOP_ROOT)/flow/post_cts.tcl

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(BEALOOP_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(BEALOOP_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BEALOOP_ROOT)/flow/padding.tcl
export PRE_FILLCELL_TCL = $(BEALOOP_ROOT)/flow/padding.tcl
