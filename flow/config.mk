# The stock flow's settings for wake_seq on sky130hd (flow/run.sh runs it with FLOW_HOME's
# Makefile; this file and the SDC are all that is the project's).
SEQ_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
PDK_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/wake_seq.sv
export SYNTH_HDL_FRONTEND = slang
# -nofsm keeps the coded state encoding (the Gray path, ENTER = 111).
export SYNTH_ARGS         = -nofsm
export SDC_FILE           = $(SEQ_ROOT)/flow/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the same path under a name of our own.
export SEQ_SDC            = $(SEQ_ROOT)/flow/constraint.sdc

# Timed and repaired at a slow and a fast corner (as sign-off times them); tt for the rest.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# 19 cells: a fixed 60 um die, wide enough for two met4 and met5 straps of the stock grid.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35

# Timing repair after the clock tree, with the SDC read again (flow/post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_ROOT)/flow/post_cts.tcl
