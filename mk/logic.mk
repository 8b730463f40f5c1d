LOGIC_RTL := rtl/serstep_counter.sv rtl/serstep_logic.sv
LOGIC_BUILD := build/logic

.PHONY: logic logic-bench logic-synth logic-flow

logic: $(LOGIC_BUILD)/serstep_logic_cosim.vvp

# the cosimulated vvp must hold exactly one top module
$(LOGIC_BUILD)/serstep_logic_cosim.vvp: rtl/serstep_logic_cosim.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $@ -s serstep_logic_cosim $^

logic-bench:
	bash benches/logic.sh

logic-synth:
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -p "read_slang $(LOGIC_RTL) --top serstep_logic; \
	  synth -top serstep_logic; select -assert-none t:\$$dlatch t:\$$_DLATCH*; stat"

logic-flow:
	bash flow/run.sh
