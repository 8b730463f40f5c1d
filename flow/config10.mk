include $(SERSTEP_ROOT)/flow/config.mk

export DESIGN_NAME = serstep10_logic
export DESIGN_NICKNAME = serstep10_logic

export VERILOG_FILES = $(SERSTEP_ROOT)/rtl/serstep_counter.sv $(SERSTEP_ROOT)/rtl/serstep_logic.sv \
  $(SERSTEP_ROOT)/rtl/serstep10_logic.sv
export SDC_FILE = $(SERSTEP_ROOT)/flow/constraint10.sdc
