#!/usr/bin/env bash
# whole circuit on transistors at tt, with a line every 30 s while ngspice runs
set -euo pipefail

echo "whole circuit at tt on transistors: reference, array, output stage, the extracted sample-and-difference"
echo "circuit and ICO, and the logic in d_cosim; measurements base and b0, then t7, one cycle each"
echo "this takes about 4 minutes of one core on an idle machine and prints nothing from ngspice until it ends"

log=build/selftest_chain.log
mkdir -p build
signoff sim signoff/serstep.toml chain --corner tt > "$log" 2>&1 &
job=$!
start=$(date +%s)
while kill -0 "$job" 2>/dev/null; do
    sleep 30
    kill -0 "$job" 2>/dev/null && echo "  still simulating, $(( $(date +%s) - start )) s so far"
done
status=0
wait "$job" || status=$?
cat "$log"
exit "$status"
