import argparse
import concurrent.futures
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from serstep.chain import ChainError, parameter  # noqa: E402
from serstep.decks import common_lines, pwl  # noqa: E402
from serstep.edges import EdgeError, load_waveform, rising_edges  # noqa: E402
from serstep.planted import (EIGHT_BIT, TEN_BIT, PlantError, planted_array, planted_core,  # noqa: E402
                             read_pattern)
from serstep.spice import SpiceError, environment, need, simulate  # noqa: E402
from serstep.steps import StepError, net_counts, normalised, step_errors  # noqa: E402

ROOT = Path.cwd()
BASE = 0
JOBS = int(os.environ.get("SERSTEP_JOBS", "1"))


@dataclass(frozen=True)
class Setting:
    version: object
    binary: int
    core: str
    group: int
    pattern: str
    warmup_us: float
    measured: str


def setting(bits):
    """The 8-bit bench measures every thermometer step, the 10-bit one the planted ones alone."""
    if bits == 8:
        return Setting(EIGHT_BIT, 4, "serstep_core", 4,
                       os.environ.get("SERSTEP_THERMO_PATTERN", "tests/cases/thermo_planted.txt"), 2.0, "every")
    rtl = (ROOT / "rtl/serstep10_logic.sv").read_text()
    return Setting(TEN_BIT, 5, "serstep10_core", 5,
                   os.environ.get("SERSTEP_THERMO_PATTERN10", "tests/cases/thermo_planted10.txt"),
                   parameter(rtl, "WARMUP_CLOCKS") * 0.1, "planted")


# sequencer timing in us: test mode and S1 at TEST_US, first S1 period after the warm-up
TEST_US = 0.5
SETTLE_US = 1.0
GATE_US = 4.0
CLOCK_US = 0.1
READ_US = 0.3
MEASUREMENT_US = 2 * (SETTLE_US + GATE_US) + 2 * CLOCK_US + READ_US
STEP_NS = 0.75


class BenchError(RuntimeError):
    pass


def code_bits(index, phase, binary_bits):
    # (thermometer bits, binary bits) of code A or B of a base or thermometer measurement
    if index == BASE or phase == "a":
        return 0, (1 << binary_bits) - 1
    return 1 << (index - 1 - binary_bits), 0


def schedule(indices, config):
    """Gate windows and control edges of one run, in us."""
    segments, binary_bits = config.version.segments, config.binary
    gates = []
    s1 = [(TEST_US, 1)]
    s2 = []
    thermo = {k: [(0.0, 0)] for k in range(segments)}
    binary = {k: [(0.0, 0)] for k in range(binary_bits)}

    def set_code(time_us, index, phase):
        t_bits, b_bits = code_bits(index, phase, binary_bits)
        for k in range(segments):
            thermo[k].append((time_us, (t_bits >> k) & 1))
        for k in range(binary_bits):
            binary[k].append((time_us, (b_bits >> k) & 1))

    start = TEST_US + config.warmup_us
    set_code(TEST_US, indices[0], "a")
    for number, index in enumerate(indices):
        if number > 0:
            s1.append((start, 1))
            s2.append((start, 0))
            set_code(start, index, "a")
        down = (start + SETTLE_US, start + SETTLE_US + GATE_US)
        s1.append((down[1], 0))
        s2.append((down[1] + CLOCK_US, 1))
        set_code(down[1] + 2 * CLOCK_US, index, "b")
        up_start = down[1] + 2 * CLOCK_US + SETTLE_US
        up = (up_start, up_start + GATE_US)
        gates.append((index, down, up))
        start += MEASUREMENT_US
    stop = gates[-1][2][1] + CLOCK_US
    return gates, s1, s2, thermo, binary, stop


def controls(config):
    return ([f"t{k}" for k in range(config.version.segments)] + [f"b{k}" for k in range(config.binary)])


def core_line(names, core):
    return ("xcore vdd 0 iref trimlow trimlow trimlow trimlow trimhigh en "
            + " ".join(names) + f" outp outn cko {core}")


def selftest_deck(env, name, indices, core, config):
    gates, s1, s2, thermo, binary, stop = schedule(indices, config)
    lines = [f"Serstep self-test measurements {', '.join(str(index) for index in indices)}, one cycle each"]
    lines += common_lines(env, env["PLANTED"])
    for k in range(config.version.segments):
        lines += pwl(f"t{k}", f"t{k}", thermo[k])
    for k in range(config.binary):
        lines += pwl(f"b{k}", f"b{k}", binary[k])
    lines += pwl("tm", "tm", [(TEST_US, 1)])
    lines += pwl("sten", "sten", [(TEST_US, 1)])
    lines += pwl("s1", "s1", s1)
    lines += pwl("s2", "s2", s2)
    lines += ["rbe0 be0 0 1k", "rbe1 be1 0 1k", "ccko cko 0 5f"]
    lines.append(core_line(controls(config) + ["tm", "s1", "s2", "be0", "be1", "sten"], core))
    lines += [".control", "set num_threads=1", "save v(cko)", f"tran {STEP_NS}n {stop:.4f}u",
              f"wrdata {name}.cko v(cko)", ".endc", ".end"]
    return "\n".join(lines) + "\n", gates


def dc_deck(env, config, segments):
    # all binary segments on, then each measured thermometer segment alone, normal mode, into the load
    names = controls(config)
    lines = ["Serstep thermometer steps, DC into the load"]
    lines += common_lines(env, env["PLANTED"])
    lines.append("rtest test 0 1k")
    for name in names:
        high = "{vdd}" if name.startswith("b") else "0"
        lines.append(f"v{name} {name}_source 0 {high}")
        lines.append(f"r{name} {name}_source {name} 1k")
    lines.append(core_line(names + ["test"] * 6, f"{config.core}_planted"))
    lines += [".csparam vdd_level={vdd}", ".control", "set num_threads=1",
              "op", "let level = v(outp)", 'echo "level_base = $&level"']
    for bit in range(config.binary):
        lines.append(f"alter vb{bit} dc = 0")
    for k in segments:
        lines += [f"alter vt{k} dc = $&vdd_level", "op", "let level = v(outp)",
                  f'echo "level_t{k} = $&level"', f"alter vt{k} dc = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def edges_in(edges, window):
    start, stop = window
    return int(((edges >= start) & (edges < stop)).sum())


def gate_counts(path, gates, level):
    """Net count of each measurement, up gate less down gate, as the counter sees it."""
    time, value = load_waveform(path)
    edges = rising_edges(time, value, level)
    counts = {}
    for index, down, up in gates:
        down_s = (down[0] * 1e-6, down[1] * 1e-6)
        up_s = (up[0] * 1e-6, up[1] * 1e-6)
        down_count = edges_in(edges, down_s)
        if down_count < 8 or edges_in(edges, up_s) < 8:
            raise BenchError(f"{path}: fewer than 8 ICO edges in a gate of measurement {index}")
        counts[index] = edges_in(edges, up_s) - down_count
    return counts


def write_planted(env, directory, groups, errors, config):
    """Array and core copies with the pattern's segment errors, beside the run's decks.

    The DC deck takes the whole copy. Each self-test run takes its own copy, in which the
    segments that the run never switches are merged, to save simulation time.
    """
    version = config.version
    netlist = Path(env["NETLIST"]).read_text()
    core_text = (ROOT / f"cells/{config.core}.spice").read_text()
    array, array_name = planted_array(netlist, errors, version=version)
    core, _ = planted_core(core_text, array_name, version=version)
    parts = [array, core]
    cores = []
    for number, indices in enumerate(groups):
        switched = {index - 1 - config.binary for index in indices if index != BASE}
        static = [k for k in range(version.segments) if k not in switched]
        suffix = f"run{number}"
        run_array, run_array_name = planted_array(netlist, errors, suffix, static, version)
        run_core, run_core_name = planted_core(core_text, run_array_name, suffix, version)
        parts += [run_array, run_core]
        cores.append(run_core_name)
    path = directory / "planted.spice"
    path.write_text("\n".join(parts))
    return path, cores


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bits", type=int, choices=(8, 10), default=8)
    config = setting(parser.parse_args().bits)
    env = environment()
    directory = Path(env["DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    level = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2

    planted = read_pattern((ROOT / config.pattern).read_text(), config.version)
    segments = list(range(config.version.segments)) if config.measured == "every" else sorted(planted)
    first_thermo = 1 + config.binary
    thermo = [first_thermo + k for k in segments]
    group = config.group
    groups = [[BASE] + thermo[:group - 1]]
    groups += [thermo[k:k + group] for k in range(group - 1, len(thermo), group)]

    planted_path, cores = write_planted(env, directory, groups, planted, config)
    env["PLANTED"] = str(planted_path)

    decks = {}
    for number, indices in enumerate(groups):
        name = f"steps_{number}"
        decks[name] = selftest_deck(env, name, indices, cores[number], config)

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        dc_future = pool.submit(simulate, "dc", dc_deck(env, config, segments), directory)
        futures = {name: pool.submit(simulate, name, text, directory) for name, (text, _) in decks.items()}
        dc = dc_future.result()
        for future in futures.values():
            future.result()

    counts = {}
    for name, (_, gates) in decks.items():
        counts.update(gate_counts(directory / f"{name}.cko", gates, level))
    missing = [index for index in [BASE] + thermo if index not in counts]
    if missing:
        raise BenchError(f"no count for measurements {missing}")

    base_level = need(dc, "level_base", "dc")
    dc_steps = [need(dc, f"level_t{k}", "dc") - base_level for k in segments]
    selftest = net_counts([counts[index] for index in thermo], counts[BASE])
    errors = step_errors(dc_steps, selftest)

    print(f"baseline_counts = {counts[BASE]}")
    for k, step, dc_step in zip(segments, selftest, dc_steps):
        print(f"t{k}_step_counts = {step:g}")
        print(f"t{k}_dc_step_mv = {dc_step * 1e3:.5g}")
    for error in errors:
        print(f"step_error_lsb = {abs(error):.4f}")

    # planted segments as each path sees them, against the mean step
    dc_relative = dict(zip(segments, normalised(dc_steps, "DC step")))
    selftest_relative = dict(zip(segments, normalised(selftest, "self-test step")))
    for k in sorted(planted):
        print(f"t{k}_planted_lsb = {planted[k]:+.2f}")
        print(f"t{k}_dc_estimate_lsb = {dc_relative[k] - 1:+.4f}")
        print(f"t{k}_selftest_estimate_lsb = {selftest_relative[k] - 1:+.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, StepError, EdgeError, PlantError, ChainError, OSError) as error:
        print(f"thermo_steps: {error}", file=sys.stderr)
        sys.exit(1)
