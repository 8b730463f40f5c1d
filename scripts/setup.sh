#!/usr/bin/env bash
# installs what the build and the tests use; the EDA tools and the kit are expected on PATH and under $PDK_ROOT
set -euo pipefail

if command -v apt-get >/dev/null 2>&1 && [ "$(id -u)" = 0 ]; then
    missing=()
    for tool in make patch rsync; do
        command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
    done
    if [ ${#missing[@]} -gt 0 ]; then
        apt-get update -q
        DEBIAN_FRONTEND=noninteractive apt-get install -y -q "${missing[@]}"
    fi
fi

python3 -m pip install -q -r requirements.txt

for tool in ngspice iverilog vvp yosys signoff; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "setup: PDK_ROOT has no sky130A" >&2; exit 1; }
