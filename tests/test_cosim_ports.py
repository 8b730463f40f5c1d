import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/serstep_counter.sv", "rtl/serstep_logic.sv", "rtl/serstep10_logic.sv",
       "rtl/serstep_logic_cosim.sv", "rtl/serstep10_logic_cosim.sv"]

# ngspice's ivlng shim hangs on a port wider than this
WIDEST_PORT = 32


def ports(folder, top, files=None):
    """Direction and width of each port of top, as Yosys elaborates it."""
    output = Path(folder) / f"{top}.json"
    sources = " ".join(str(path) for path in files or [ROOT / path for path in RTL])
    result = subprocess.run(["yosys", "-q", "-p", f"read_slang {sources} --top {top}; write_json {output}"],
                            capture_output=True, text=True, env=dict(os.environ, TMPDIR="/tmp"))
    assert result.returncode == 0, result.stderr
    module = json.loads(output.read_text())["modules"][top]
    return {name: (port["direction"], len(port["bits"])) for name, port in module["ports"].items()}


def widths(table, direction):
    return sum(width for kind, width in table.values() if kind == direction)


@pytest.mark.parametrize("wrapper, core", [("serstep10_logic_cosim", "serstep10_logic"),
                                           ("serstep_logic_cosim", "serstep_logic")])
def test_wrapper_ports_fit_the_shim(tmp_path, wrapper, core):
    outer = ports(tmp_path, wrapper)
    inner = ports(tmp_path, core)
    wide = {name: width for name, (_, width) in outer.items() if width > WIDEST_PORT}
    assert not wide
    assert widths(outer, "input") == widths(inner, "input")
    assert widths(outer, "output") == widths(inner, "output")


def test_ten_bit_logic_needs_the_split(tmp_path):
    # the wrapper earns its keep only while the logic's own bits would not fit one port each way
    inner = ports(tmp_path, "serstep10_logic")
    assert widths(inner, "input") > WIDEST_PORT
    assert widths(inner, "output") > WIDEST_PORT


def test_wide_port_is_caught(tmp_path):
    source = tmp_path / "wide.sv"
    source.write_text("module wide (input logic [32:0] a, output logic [31:0] y);\n  assign y = a[31:0];\nendmodule\n")
    assert ports(tmp_path, "wide", [source]) == {"a": ("input", 33), "y": ("output", 32)}
