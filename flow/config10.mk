export DESIGN_NAME = serstep10_logic
export DESIGN_NICKNAME = serstep10_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(SERSTEP_ROOT)/rtl/serstep_counter.sv $(SERSTEP_ROOT)/rtl/serstep_logic.sv \
  $(SERSTEP_ROOT)/rtl/serstep10_logic.sv
export SDC_FILE = $(SERSTEP_ROOT)/flow/constraint10.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

export CORNERS = slow slow_hot fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SLOW_HOT_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES = 2
