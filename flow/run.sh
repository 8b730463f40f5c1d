#!/usr/bin/env bash
set -euo pipefail

root="$(pwd)"
work="${SIGNOFF_DIR:-$root/build/logic/flow}"
work="$(cd "$(dirname "$work")" && pwd)/$(basename "$work")"
mkdir -p "$work"

# abc hangs where TMPDIR is long
export TMPDIR=/tmp

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" SERSTEP_ROOT="$root" finish \
  > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; exit 1; }

python3 - "$work/logs/sky130hd/serstep_logic/base" <<'PYTHON'
import json
import pathlib
import sys

logs = pathlib.Path(sys.argv[1])
metrics = {}
for stage in ("5_2_route.json", "6_report.json"):
    metrics.update(json.loads((logs / stage).read_text()))

def worst(prefix):
    values = [value for key, value in metrics.items() if key == prefix or key.startswith(prefix + "__corner:")]
    if not values:
        sys.exit(f"no metric {prefix} in {logs}")
    return min(float(value) for value in values)

print(f"route_violations = {int(metrics['detailedroute__route__drc_errors'])}")
print(f"setup_slack_ns = {worst('finish__timing__setup__ws'):.3f}")
print(f"hold_slack_ns = {worst('finish__timing__hold__ws'):.3f}")
PYTHON
