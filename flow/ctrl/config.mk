# scabgr_ctrl on sky130hd through the stock flow
FLOW_CTRL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = scabgr_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(FLOW_CTRL_DIR)/../../rtl/scabgr_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_CTRL_DIR)/constraint.sdc

# ABC would read the SDC's period of 100 as 100 ps.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Die and core on the site grid (0.46 x 2.72 um)
export DIE_AREA  = 0 0 50.6 54.4
export CORE_AREA = 5.52 5.44 45.08 48.96

# Timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold margin and router seed
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 7
