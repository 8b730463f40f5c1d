"""Thermometer steps through the whole self-test chain against DC-measured steps.

Runs from the project root under signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR.
"""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from serstep.steps import StepError, net_counts, step_errors  # noqa: E402

ROOT = Path.cwd()
SEGMENTS = 15
FIRST_THERMO = 5
GROUP = 3
JOBS = int(os.environ.get("SERSTEP_JOBS", "4"))

# logic timing from the sequencer: start edge to busy, warm-up, one single-cycle measurement
START_US = 1.0
WARMUP_US = 2.3
MEASUREMENT_US = 10.9
MARGIN_US = 0.6
READ_US = 0.3


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff")


def common_lines(env):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    return [
        f".include {env['HEADER']}",
        f".include {env['NETLIST']}",
        f".include {kit}",
        f".include {ROOT / 'cells/serstep_core.spice'}",
    ]


def chain_circuit():
    text = (ROOT / "benches/parts/chain_circuit.spice").read_text()
    return text.replace("$ROOT", str(ROOT))


def level_source(name, bits):
    # static pins through a source resistance
    lines = []
    for bit, high in enumerate(bits):
        node = f"{name}{bit}"
        value = "{vccd}" if high else "0"
        lines.append(f"v{node} {node}_source 0 {value}")
        lines.append(f"r{node} {node}_source {node} 1k")
    return lines


def bits(value, width=5):
    return [(value >> bit) & 1 for bit in range(width)]


def pwl_select(reads):
    # result_sel steps through the reads with 0.2 ns edges
    lines = []
    for bit in range(5):
        points = ["0 0"]
        level = 0
        for time_us, index in reads:
            new = (index >> bit) & 1
            if new != level:
                points.append(f"{time_us:.4f}u {{{level}*vccd}}")
                points.append(f"{time_us + 0.0002:.4f}u {{{new}*vccd}}")
                level = new
        node = f"sel{bit}"
        lines.append(f"v{node} {node}_source 0 pwl({' '.join(points)})")
        lines.append(f"r{node} {node}_source {node} 1k")
    return lines


def selftest_deck(env, first, last):
    count = last - first + 1
    done_us = START_US + WARMUP_US + count * MEASUREMENT_US
    reads = [(done_us + MARGIN_US + k * READ_US, first + k) for k in range(count)]
    stop_us = reads[-1][0] + READ_US
    lines = [f"Serstep self-test measurements {first} to {last}, one cycle each"]
    lines += common_lines(env)
    lines.append(".param iref=10u")
    lines.append(".csparam half={vccd/2}")
    lines.append(chain_circuit())
    lines.append(f"vstart start_source 0 pwl(0 0 {START_US}u 0 {START_US + 0.0002}u {{vccd}} "
                 f"{START_US + 0.5}u {{vccd}} {START_US + 0.5002}u 0)")
    lines.append("rstart start_source bist_start 100")
    lines.append("rcycles vccd cycles 1k")
    lines += level_source("first", bits(first))
    lines += level_source("last", bits(last))
    lines += pwl_select(reads)
    lines += [".control", "set num_threads=1", "set xtrtol=7", "save result done error",
              f"tran 1n {stop_us:.4f}u",
              f"meas tran done_level find v(done) at={done_us + MARGIN_US - 0.1:.4f}u"]
    for time_us, index in reads:
        lines.append(f"meas tran result_{index} find v(result) at={time_us + READ_US / 2:.4f}u")
    lines.append(f"meas tran error_level find v(error) at={reads[0][0]:.4f}u")
    lines.append("let done_ok = done_level gt half")
    lines.append("let error_high = error_level gt half")
    lines.append('echo "done_ok = $&done_ok"')
    lines.append('echo "error_high = $&error_high"')
    for _, index in reads:
        lines.append(f'echo "result_{index} = $&result_{index}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dc_deck(env):
    # code 15, then each thermometer segment alone, normal mode, into the load
    controls = [f"t{k}" for k in range(SEGMENTS)] + [f"b{k}" for k in range(4)]
    lines = ["Serstep thermometer steps, DC into the load"]
    lines += common_lines(env)
    lines += [
        "vdd vdd 0 {vdd}",
        "iref vdd iref 10u",
        "rref vdd iref 100meg",
        "ven en_source 0 {vdd}",
        "ren en_source en 1k",
        "rtrimlow trimlow 0 1k",
        "rtrimhigh vdd trimhigh 1k",
        "rtest test 0 1k",
    ]
    for name in controls:
        high = "{vdd}" if name.startswith("b") else "0"
        lines.append(f"v{name} {name}_source 0 {high}")
        lines.append(f"r{name} {name}_source {name} 1k")
    lines.append("xcore vdd 0 iref trimlow trimlow trimlow trimlow trimhigh en "
                 + " ".join(controls) + " test test test test test test outp outn cko serstep_core")
    lines += [".csparam vdd_level={vdd}", ".control", "set num_threads=1",
              "op", "let level = v(outp)", 'echo "level_base = $&level"']
    for bit in range(4):
        lines.append(f"alter vb{bit} dc = 0")
    for k in range(SEGMENTS):
        lines += [f"alter vt{k} dc = $&vdd_level", "op", "let level = v(outp)",
                  f'echo "level_t{k} = $&level"', f"alter vt{k} dc = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")


def run(name, text, directory):
    path = directory / f"{name}.sp"
    path.write_text(text)
    log = directory / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{log}: unreadable figure line {line!r}")
    if status != 0:
        raise BenchError(f"{log}: ngspice exited with {status}")
    return figures


def need(figures, name, source):
    if name not in figures:
        raise BenchError(f"{source}: no {name}")
    return figures[name]


def main():
    env = environment()
    directory = Path(env["DIR"])
    directory.mkdir(parents=True, exist_ok=True)

    jobs = {"dc": dc_deck(env), "base": selftest_deck(env, 0, 0)}
    for first in range(FIRST_THERMO, FIRST_THERMO + SEGMENTS, GROUP):
        last = min(first + GROUP - 1, FIRST_THERMO + SEGMENTS - 1)
        jobs[f"steps_{first}_{last}"] = selftest_deck(env, first, last)

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {name: pool.submit(run, name, text, directory) for name, text in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    for name, figures in results.items():
        if name == "dc":
            continue
        if need(figures, "done_ok", name) != 1:
            raise BenchError(f"{name}: the self-test was not done before the read")
        if need(figures, "error_high", name) != 0:
            raise BenchError(f"{name}: bist_error set")

    dc = results["dc"]
    base_level = need(dc, "level_base", "dc")
    dc_steps = [need(dc, f"level_t{k}", "dc") - base_level for k in range(SEGMENTS)]

    baseline = need(results["base"], "result_0", "base")
    counts = {}
    for name, figures in results.items():
        for key, value in figures.items():
            if key.startswith("result_") and name != "base":
                counts[int(key.split("_")[1])] = value
    missing = [FIRST_THERMO + k for k in range(SEGMENTS) if FIRST_THERMO + k not in counts]
    if missing:
        raise BenchError(f"no result for measurements {missing}")
    selftest = net_counts([counts[FIRST_THERMO + k] for k in range(SEGMENTS)], baseline)

    errors = step_errors(dc_steps, selftest)
    print(f"baseline_counts = {baseline:g}")
    for k in range(SEGMENTS):
        print(f"t{k}_step_counts = {selftest[k]:g}")
        print(f"t{k}_dc_step_mv = {dc_steps[k] * 1e3:.5g}")
    for error in errors:
        print(f"step_error_lsb = {abs(error):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, StepError, OSError) as error:
        print(f"thermo_steps: {error}", file=sys.stderr)
        sys.exit(1)
