# rodqcc sequencer on sky130hd

export DESIGN_NAME = rodqcc_sequencer
export DESIGN_NICKNAME = rodqcc_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/rodqcc_sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Place the outputs in the project's build folder
export WORK_HOME = $(PROJECT_ROOT)/build/flow
export FLOW_VARIANT = base

# Fix the floorplan
# A core of 50 um a side leaves room for two power stripes on met4 and met5,
# which the kit's grid spaces 27 um apart, and for the nine pins.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# Time the slow and the fast corner
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair timing after the tree with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)
