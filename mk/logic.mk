LOGIC_RTL := rtl/serstep_counter.sv rtl/serstep_logic.sv
LOGIC10_RTL := $(LOGIC_RTL) rtl/serstep10_logic.sv
LOGIC_BUILD := build/logic

.PHONY: logic logic-bench logic-synth logic-flow logic10-bench logic10-flow

logic: $(LOGIC_BUILD)/serstep_logic_cosim.vvp $(LOGIC_BUILD)/serstep10_logic_cosim.vvp

# the cosimulated vvp must hold exactly one top module
$(LOGIC_BUILD)/serstep_logic_cosim.vvp: rtl/serstep_logic_cosim.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $@ -s serstep_logic_cosim $^

$(LOGIC_BUILD)/serstep10_logic_cosim.vvp: rtl/serstep10_logic_cosim.sv $(LOGIC10_RTL)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $@ -s serstep10_logic_cosim $^

logic-bench:
	bash benches/logic.sh

logic10-bench:
	bash benches/logic.sh 10

logic-synth:
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -p "read_slang $(LOGIC_RTL) --top serstep_logic; \
	  synth -top serstep_logic; select -assert-none t:\$$dlatch t:\$$_DLATCH*; stat"
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth10.log -p "read_slang $(LOGIC10_RTL) --top serstep10_logic; \
	  synth -top serstep10_logic; select -assert-none t:\$$dlatch t:\$$_DLATCH*; stat"

logic-flow:
	bash flow/run.sh

logic10-flow:
	bash flow/run.sh flow/config10.mk
