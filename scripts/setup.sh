#!/usr/bin/env bash
# installs what the build and the tests use; the EDA tools and the kit are expected on PATH and under $PDK_ROOT
set -euo pipefail
cd "$(dirname "$0")/.."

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

# a python that refuses system-wide installs (PEP 668) gets the project's own environment in .venv,
# which the Makefile puts first on PATH for every target, the sign-off's python3 commands included
venv=.venv
managed=$(python3 -c 'import os, sysconfig; print(int(os.path.exists(os.path.join(sysconfig.get_path("stdlib"), "EXTERNALLY-MANAGED"))))')
if [ -x "$venv/bin/python3" ] || [ "$managed" = 1 ]; then
    if [ ! -x "$venv/bin/python3" ]; then
        if ! python3 -m venv "$venv" 2>/dev/null; then
            rm -rf "$venv"
            if command -v apt-get >/dev/null 2>&1 && [ "$(id -u)" = 0 ]; then
                version=$(python3 -c 'import sys; print(f"{sys.version_info[0]}.{sys.version_info[1]}")')
                apt-get update -q
                DEBIAN_FRONTEND=noninteractive apt-get install -y -q "python$version-venv"
            fi
            python3 -m venv "$venv"
        fi
    fi
    "$venv/bin/python3" -m pip install -q -r requirements.txt
else
    python3 -m pip install -q -r requirements.txt
fi

for tool in ngspice iverilog vvp yosys signoff; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "setup: PDK_ROOT has no sky130A" >&2; exit 1; }
