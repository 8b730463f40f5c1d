"""Whole-circuit bench of the 10-bit version: the logic in d_cosim, kit buffers and the core."""

import re
from pathlib import Path

CLOCK_US = 0.1
EDGE_NS = 0.2
START_US = 1.0
START_WIDTH_US = 0.5
READ_CLOCKS = 4

# each read follows its estimated bist_done by this much, since the count's return from the
# ico's domain takes a few clocks more at a slow ico
MARGIN_US = 1.0

THERMO = 31
BINARY = 5
FIRST_THERMO = 1 + BINARY

# sequencer clocks that no parameter names: start synchroniser, the two clocks between the
# gates, and the clock from the last read to the next measurement
START_CLOCKS = 3
STEP_CLOCKS = 2
NEXT_CLOCKS = 1


class ChainError(ValueError):
    pass


def parameter(text, name):
    """Default of the one integer parameter called name in a SystemVerilog module header."""
    found = re.findall(rf"\bparameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
    if len(found) != 1:
        raise ChainError(f"expected one parameter {name}, found {len(found)}")
    return int(found[0])


def timing(rtl):
    names = ("WARMUP_CLOCKS", "BIAS_WAIT_CLOCKS", "SETTLE_CLOCKS", "GATE_CLOCKS", "EXIT_CLOCKS")
    return {name: parameter(rtl, name) for name in names}


def cycle_clocks(settle, clocks):
    """One sample-and-difference cycle from the first settle to the last read."""
    gate, step_settle = clocks["GATE_CLOCKS"], clocks["SETTLE_CLOCKS"]
    return settle + gate + STEP_CLOCKS + step_settle + gate + READ_CLOCKS


def run_clocks(biases, clocks):
    """Clocks from bist_start to bist_done for one cycle of each measurement; biases holds the
    bias enables of each measurement in order."""
    total = START_CLOCKS + clocks["WARMUP_CLOCKS"]
    for number, bias in enumerate(biases):
        settle = clocks["SETTLE_CLOCKS"]
        if number > 0:
            total += NEXT_CLOCKS
            if bias != biases[number - 1]:
                settle += clocks["BIAS_WAIT_CLOCKS"]
        elif bias:
            total += max(clocks["BIAS_WAIT_CLOCKS"] - clocks["WARMUP_CLOCKS"], 0)
        total += cycle_clocks(settle, clocks)
    return total + clocks["EXIT_CLOCKS"]


def schedule(clocks, thermo_index):
    """Times in us of the two runs: base and b0, then the thermometer step thermo_index."""
    first = START_US
    first_done = first + run_clocks([0, 1], clocks) * CLOCK_US
    second = first_done + MARGIN_US + 1.4
    second_done = second + run_clocks([0], clocks) * CLOCK_US
    return {
        "first_start": first,
        "first_gates": first + (START_CLOCKS + clocks["WARMUP_CLOCKS"]) * CLOCK_US,
        "first_done": first_done,
        "base_read": first_done + MARGIN_US,
        "select_b0": first_done + MARGIN_US + 0.1,
        "b0_read": first_done + MARGIN_US + 0.6,
        "second_range": first_done + MARGIN_US + 0.9,
        "second_start": second,
        "second_done": second_done,
        "step_read": second_done + MARGIN_US,
        "stop": second_done + MARGIN_US + 0.1,
        "thermo_measurement": FIRST_THERMO + thermo_index,
    }


def pwl(name, node, points, level, initial=0):
    """Source through 1 kOhm from initial (0 or 1), stepping to each (time in us, 0 or 1) in turn."""
    shown = {0: "0", 1: level}
    text = [f"0 {shown[initial]}"]
    now = initial
    for time_us, new in points:
        if new != now:
            text.append(f"{time_us:.4f}u {shown[now]}")
            text.append(f"{time_us + EDGE_NS * 1e-3:.5f}u {shown[new]}")
            now = new
    if len(text) == 1:
        return [f"v{name} {node}_source 0 {shown[initial]}", f"r{name} {node}_source {node} 1k"]
    return [f"v{name} {node}_source 0 pwl({' '.join(text)})", f"r{name} {node}_source {node} 1k"]


def bits_of(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def stimulus(times):
    """bist_start, the range pins and the result select, at the vccd level."""
    lines = []
    start = [(times["first_start"], 1), (times["first_start"] + START_WIDTH_US, 0),
             (times["second_start"], 1), (times["second_start"] + START_WIDTH_US, 0)]
    lines += pwl("start", "bist_start", start, "{vccd}")
    index = times["thermo_measurement"]
    for bit, level in enumerate(bits_of(index, 6)):
        lines += pwl(f"first{bit}", f"first{bit}", [(times["second_range"], level)], "{vccd}")
        lines += pwl(f"last{bit}", f"last{bit}", [(times["second_range"], level)], "{vccd}",
                     initial=1 if bit == 0 else 0)
    for bit, level in enumerate(bits_of(index, 6)):
        select = [(times["select_b0"], 1 if bit == 0 else 0), (times["second_range"], level)]
        lines += pwl(f"sel{bit}", f"sel{bit}", select, "{vccd}")
    return lines


def result_expression(width=13):
    """Behavioural source that reads the result pins as a signed number."""
    terms = [f"(v(r{width - 1}) > {{vccd/2}} ? {-(1 << (width - 1))} : 0)"]
    terms += [f"(v(r{bit}) > {{vccd/2}} ? {1 << bit} : 0)" for bit in reversed(range(width - 1))]
    lines = [f"bresult result 0 v = {terms[0]}"]
    lines += [f"+ + {term}" for term in terms[1:]]
    return lines


LOCAL_LOGIC = "./logic10.vvp"


def local_logic(vvp, directory):
    """Copies the compiled logic into the run folder; returns the lower-case relative name for d_cosim.

    ngspice lowercases the quoted sim_args path, so an absolute path with a capital letter in it
    names no file; the run folder is ngspice's working directory.
    """
    vvp = Path(vvp)
    if not vvp.is_file():
        raise ChainError(f"{vvp} is missing; make build writes it")
    (Path(directory) / LOCAL_LOGIC).write_bytes(vvp.read_bytes())
    return LOCAL_LOGIC


def logic_lines(vvp, thermo_used):
    """d_cosim of the logic, with the bridges and the kit buffers of the controls that the core uses.

    The wrapper's ports in order: inputs (clk, rst_n, bist_start, cko, bist_cycles, first, last),
    selects (code, result_sel), then controls (tm, s1, s2, be0, be1, sten, b4 to b0),
    thermometer (t30 to t0) and status (busy, done, error, r12 to r0).
    """
    inputs = ["clk", "rst_n", "bist_start", "cko", "cycles"]
    inputs += [f"first{bit}" for bit in reversed(range(6))] + [f"last{bit}" for bit in reversed(range(6))]
    selects = [f"sel{bit}" for bit in reversed(range(6))]
    controls = ["tm", "s1", "s2", "be0", "be1", "sten"] + [f"b{bit}" for bit in reversed(range(BINARY))]
    thermometer = [f"t{k}" for k in reversed(range(THERMO))]
    status = ["busy", "done", "error"] + [f"r{bit}" for bit in reversed(range(13))]

    digital = [f"d{name}" for name in inputs]
    digital_selects = ["dlow"] * 10 + [f"d{name}" for name in selects]
    outputs = [f"d{name}" for name in controls + thermometer + status]
    lines = [
        f'.model logic_core d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=0.3n',
        ".model to_digital adc_bridge in_low={vccd/2} in_high={vccd/2} rise_delay=0.1n fall_delay=0.1n",
        ".model to_analog dac_bridge out_low=0 out_high={vccd} t_rise=0.2n t_fall=0.2n",
        f"ainputs [{' '.join(inputs)}] [{' '.join(digital)}] to_digital",
        f"aselects [{' '.join(selects)}] [{' '.join('d' + name for name in selects)}] to_digital",
        "acodelow [low] [dlow] to_digital",
        f"alogic [{' '.join(digital + digital_selects)}]",
        f"+ [{' '.join(outputs)}] logic_core",
    ]
    driven = controls + [f"t{k}" for k in thermo_used]
    lines.append(f"aoutputs [{' '.join('d' + name for name in driven)}] [{' '.join('l' + name for name in driven)}] to_analog")
    lines.append(f"astatus [{' '.join('d' + name for name in status)}] [{' '.join(status)}] to_analog")
    lines.append("* kit buffers between logic and core")
    for name in driven:
        lines.append(f"xbuf{name} l{name} 0 0 vccd vccd {name} sky130_fd_sc_hd__buf_2")
    lines.append("* wire")
    for name in driven:
        lines.append(f"cw{name} {name} 0 10f")
    return lines
