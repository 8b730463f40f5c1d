#!/usr/bin/env bash
set -euo pipefail

# version 8 (default) or 10
bits="${1:-8}"
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"
rtl=(rtl/serstep_counter.sv rtl/serstep_logic.sv rtl/serstep10_logic.sv)

case "$bits" in
  8)
    name=serstep_logic
    benches=(serstep_logic_tb)
    settings=("")
    ;;
  10)
    name=serstep10_logic
    # production settings, then waits and cycles other than production, so that a wait loaded
    # into too narrow a timer or a cycle count wired to the production value shows
    benches=(serstep10_logic_tb serstep10_logic_long_tb)
    settings=("" "-Pserstep_logic_tb.CYCLES=5 -Pserstep_logic_tb.WARMUP_CLOCKS=60 -Pserstep_logic_tb.BIAS_WAIT_CLOCKS=300 -Pserstep_logic_tb.EXIT_CLOCKS=257")
    ;;
  *)
    echo "logic.sh: version $bits is neither 8 nor 10" >&2
    exit 1
    ;;
esac

for i in "${!benches[@]}"; do
  # shellcheck disable=SC2086
  iverilog -g2012 -Wall -Pserstep_logic_tb.BITS="$bits" ${settings[$i]} -o "$work/${benches[$i]}.vvp" \
    -s serstep_logic_tb tb/serstep_logic_tb.sv "${rtl[@]}"
done
iverilog -g2012 -Wall -Pserstep_logic_reset_tb.BITS="$bits" -o "$work/${name}_reset_tb.vvp" \
  -s serstep_logic_reset_tb tb/serstep_logic_reset_tb.sv "${rtl[@]}"

for bench in "${benches[@]}"; do
  vvp -n "$work/$bench.vvp" | tee "$work/$bench.log"
done
vvp -n "$work/${name}_reset_tb.vvp" | tee "$work/${name}_reset_tb.log"

# a bench that stops early prints no count, and that must fail
for bench in "${benches[@]}"; do
  grep -Eq '^failures = [0-9]+$' "$work/$bench.log" || { echo "$bench printed no failure count" >&2; exit 1; }
done
grep -Eq '^unknown_outputs = [0-9]+$' "$work/${name}_reset_tb.log" || { echo "reset test printed no count" >&2; exit 1; }
