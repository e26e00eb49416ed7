# sevlume_cal on the stock OpenROAD flow, sky130hd
SEVLUME_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sevlume_cal
export DESIGN_NICKNAME = sevlume_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEVLUME_ROOT)/rtl/sevlume_cal.sv
export SDC_FILE = $(SEVLUME_ROOT)/flow/sevlume_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's Liberty stops at 1.60 and 1.95 V, against the 1.8 V rail's 1.62 to 1.98 V. Cold is the
# slow side of ss and the fast side of ff at these supplies (OpenSTA on the routed netlist with the
# 100 C files gave 0.1 ns more setup slack and 0.02 ns more hold slack).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold margin for the 30 mV between the fast file and the rail's top
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
