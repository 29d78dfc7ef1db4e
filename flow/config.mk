# Sequencer in the stock flow

export DESIGN_NAME = kelmag_seq
export DESIGN_NICKNAME = kelmag_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(KELMAG_ROOT)/rtl/kelmag_seq.sv
export SDC_FILE = $(KELMAG_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time the slow and fast corners
export KELMAG_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KELMAG_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KELMAG_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100
