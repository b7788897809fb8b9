# molrodamp_ctrl on sky130hd

export DESIGN_NAME = molrodamp_ctrl
export DESIGN_NICKNAME = molrodamp_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(MOLRODAMP_ROOT)/rtl/molrodamp_ctrl.sv
export SDC_FILE = $(MOLRODAMP_ROOT)/flow/molrodamp_ctrl.sdc

# Time both corners of the chip's supply and temperature range
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Give the few cells room for the power grid's straps
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.4

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
