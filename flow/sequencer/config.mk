# Wake-up sequencer on sky130hd
# SEQUENCER_DIR and PROJECT_ROOT come from flow/seq_flow.sh.

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_DIR)/constraint.sdc

# Repair at both corners
# The cold slow library is slower than the hot one at 1.60 V, so it stands for both slow corners.
# The kit stops at 1.95 V, 30 mV under the fast corner's supply.
export SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Port budgets are set again once the clock tree exists, so timing is repaired after it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_DIR)/post_cts.tcl
export SEQUENCER_SDC = $(SEQUENCER_DIR)/constraint.sdc

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.45
