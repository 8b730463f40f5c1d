#!/usr/bin/env bash
set -euo pipefail

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"
rtl=(rtl/serstep_counter.sv rtl/serstep_logic.sv)

iverilog -g2012 -Wall -o "$work/serstep_logic_tb.vvp" -s serstep_logic_tb tb/serstep_logic_tb.sv "${rtl[@]}"
iverilog -g2012 -Wall -o "$work/serstep_logic_reset_tb.vvp" -s serstep_logic_reset_tb tb/serstep_logic_reset_tb.sv "${rtl[@]}"

vvp -n "$work/serstep_logic_tb.vvp" | tee "$work/serstep_logic_tb.log"
vvp -n "$work/serstep_logic_reset_tb.vvp" | tee "$work/serstep_logic_reset_tb.log"

# a bench that stops early prints no count, and that must fail
grep -Eq '^failures = [0-9]+$' "$work/serstep_logic_tb.log" || { echo "logic bench printed no failure count" >&2; exit 1; }
grep -Eq '^unknown_outputs = [0-9]+$' "$work/serstep_logic_reset_tb.log" || { echo "reset test printed no count" >&2; exit 1; }
