export DESIGN_NAME = nosval_trim_reg
export DESIGN_NICKNAME = nosval_trim_reg
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/nosval_trim_reg.sv
export SDC_FILE = $(DESIGN_DIR)/nosval_trim_reg.sdc
export SYNTH_HDL_FRONTEND = slang

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4

# views that bracket the slow (ss, 1.71 V, 0 C) and fast (ff, 1.89 V, 70 C) corners, for which the kit has no Liberty
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
