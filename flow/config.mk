# Self-test logic on sky130hd
export DESIGN_NAME = self_test
export DESIGN_NICKNAME = self_test
export PLATFORM = sky130hd

export VERILOG_FILES = $(PIXEL_ROOT)/rtl/self_test.sv
export SDC_FILE = $(PIXEL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and time at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Keep the die wide enough for two met4 and met5 straps of the stock grid
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
