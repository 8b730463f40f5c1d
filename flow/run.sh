#!/usr/bin/env bash
set -euo pipefail

root="$(pwd)"
config="$(realpath -m "${1:-flow/config.mk}")"
name="$(basename "$config" .mk)"
work="${SIGNOFF_DIR:-$root/build/logic/flow${name#config}}"
work="$(cd "$(dirname "$work")" && pwd)/$(basename "$work")"
mkdir -p "$work"

# abc hangs where TMPDIR is long
export TMPDIR=/tmp

[ -f "$config" ] || { echo "no flow configuration $config" >&2; exit 1; }
flow=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$config" WORK_HOME="$work" SERSTEP_ROOT="$root")
corners="$("${flow[@]}" -s print-CORNERS | sed -n 's/^CORNERS: *//p')"
[ -n "$corners" ] || { echo "$config names no CORNERS" >&2; exit 1; }
design="$("${flow[@]}" -s print-DESIGN_NICKNAME | sed -n 's/^DESIGN_NICKNAME: *//p')"
[ -n "$design" ] || { echo "$config names no DESIGN_NICKNAME" >&2; exit 1; }

# the stock metrics keep only the worst slack over all corners, so the final report adds each corner's
cat > "$work/corner_slack.tcl" <<'TCL'
set filename $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $filename w]
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    utl::metric_float "timing__${check}__ws__corner:$corner" [worst_slack -corner $corner -$path_delay]
    report_checks -corner $corner -path_delay $path_delay -format full_clock_expanded >> $filename
  }
}
TCL

"${flow[@]}" POST_FINAL_REPORT_TCL="$work/corner_slack.tcl" finish \
  > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; exit 1; }

python3 - "$work/logs/sky130hd/$design/base" $corners <<'PYTHON'
import json
import pathlib
import sys

logs = pathlib.Path(sys.argv[1])
corners = sys.argv[2:]
metrics = {}
for stage in ("5_2_route.json", "6_report.json"):
    metrics.update(json.loads((logs / stage).read_text()))

def slack(check):
    prefix = f"finish__timing__{check}__ws"
    if prefix not in metrics:
        sys.exit(f"no metric {prefix} in {logs}")
    found = {key.split("__corner:")[1]: float(value) for key, value in metrics.items() if key.startswith(prefix + "__corner:")}
    if set(found) != set(corners):
        sys.exit(f"{prefix} has corners {sorted(found)}, the flow has {corners}")
    for corner in corners:
        print(f"{check}_slack_ns_{corner} = {found[corner]:.3f}")

    # the stock figure is over every corner of the session
    worst = min(found.values())
    if abs(worst - float(metrics[prefix])) > 1e-4:
        sys.exit(f"{prefix} is {metrics[prefix]}, its corners' worst {worst}")
    return worst

def metric(key):
    if key not in metrics:
        sys.exit(f"no metric {key} in {logs}")
    return float(metrics[key])

print(f"route_violations = {int(metrics['detailedroute__route__drc_errors'])}")
print(f"setup_slack_ns = {slack('setup'):.3f}")
print(f"hold_slack_ns = {slack('hold'):.3f}")

# standard cells without the fillers, and the die they were placed on
print(f"cell_area_um2 = {metric('finish__design__instance__area__stdcell'):.0f}")
print(f"die_area_um2 = {metric('finish__design__die__area'):.0f}")
PYTHON
