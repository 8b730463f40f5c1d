current_design serstep10_logic

set clock_period 100.0
set ico_period 12.5
set io_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
create_clock -name cko -period $ico_period [get_ports cko]

# clk and cko meet only through the gate synchronisers and the count bus, which is read while it stands still
set_clock_groups -asynchronous -group {clk} -group {cko}

set_input_delay $io_delay -clock clk [get_ports {rst_n bist_first* bist_last* bist_cycles code* bist_start result_sel*}]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
