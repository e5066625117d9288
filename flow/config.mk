# ORFS configuration of the phase and CDS sequencer (rtl/sequencer.sv) on sky130hd.
# Used by flow/run.sh: make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk, in build/flow/.

# the repository's root, from this file's place (run.sh also exports it)
ifndef SEQ_ROOT
SEQ_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
endif
export SEQ_ROOT

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

# SystemVerilog (int parameters, size casts): Yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(SEQ_ROOT)/flow/constraint.sdc

# Repair at both sign-off corners, not at the platform's typical one alone. The
# specification's slow corner is ss, 1.62 V, 0 C: the kit's nearest view at or below
# that supply and temperature is ss_n40C_1v60. Its fast corner is ff, 1.98 V, 70 C: the
# nearest view is ff_100C_1v95. run.sh times the same two views.
SEQ_LIB_DIR          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Well under 200 cells: a fixed 70 um square die, core 5 um in from each edge, leaves
# room for two met4 and two met5 straps of the platform grid and the 19 pins.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.50

# hold repair with a margin for the 5 % early derate and the extracted wires
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.0
