"""Block runs that give the real-number model its parameters, and the model's Icarus runs."""

import concurrent.futures
import math
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from serstep import trim
from serstep.edges import EdgeError, load_waveform, rising_edges
from serstep.spice import Session, SpiceError, simulate

ROOT = Path(__file__).resolve().parent.parent
TRIM_CODES = 1 << trim.BITS


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Version:
    bits: int
    thermo: int
    binary: int
    ref: str
    array: str
    sd: str
    unit_ua: float
    # name, units at a, units at b, be0, be1
    sd_kinds: tuple
    bias0_units: int
    bias1_units: int
    source_ohm: str
    noise_ua: float
    standing_sigma_ua: float

    @property
    def segment_names(self):
        return [f"t{k}" for k in range(self.thermo)] + [f"b{k}" for k in range(self.binary)]

    @property
    def levels(self):
        return (1 << self.bits) - 1


EIGHT_BIT = Version(
    bits=8, thermo=15, binary=4, ref="serstep_ref", array="serstep_array", sd="serstep_sd", unit_ua=1.0,
    sd_kinds=(("base", 15, 15, 0, 0), ("step", 15, 16, 0, 0), ("b0", 0, 1, 1, 1), ("b1", 1, 2, 1, 1),
              ("b2", 3, 4, 1, 1), ("b3", 7, 8, 1, 0)),
    bias0_units=8, bias1_units=4, source_ohm="50meg",
    # the 8-bit model carries no noise and no spread beyond the sample's own block runs
    noise_ua=0.0, standing_sigma_ua=0.0)

TEN_BIT = Version(
    bits=10, thermo=31, binary=5, ref="serstep10_ref", array="serstep10_array", sd="serstep10_sd", unit_ua=0.25,
    sd_kinds=(("base", 31, 31, 0, 0), ("step", 31, 32, 0, 0), ("b0", 0, 1, 1, 0), ("b1", 1, 2, 1, 0),
              ("b2", 3, 4, 1, 0), ("b3", 7, 8, 1, 0), ("b4", 15, 16, 0, 1)),
    bias0_units=32, bias1_units=16, source_ohm="600meg",
    # noise a cycle as a held current at the memory input, rms: the 10-bit noise bench's model_noise_ua at
    # its worst corner (0.0080 at ff) with about 10 % margin, and a project row holds the bench below it
    noise_ua=0.009,
    # the design limit of the standing current's sigma, against 0.225 ua over the 20 seeds of the 10-bit
    # mismatch bench at ss; it is drawn on top of the sample's own block runs, so the spread is overstated
    standing_sigma_ua=0.4)

VERSIONS = {8: EIGHT_BIT, 10: TEN_BIT}


def version_of(bits):
    if bits not in VERSIONS:
        raise ModelError(f"no {bits}-bit model, only {sorted(VERSIONS)}")
    return VERSIONS[bits]


THERMO = EIGHT_BIT.thermo
BINARY = EIGHT_BIT.binary


def _trim_pins(code):
    return [(code >> bit) & 1 for bit in range(trim.BITS)]


# array and reference, normal mode into the load

ARRAY_DECK = """Serstep array and reference, segment currents for the model
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
iref vdd iref 10u
rref vdd iref 100meg
ven en_source 0 {{vdd}}
ren en_source en 1k
{controls}
xref vdd 0 iref trim0 trim1 trim2 trim3 trim4 en vbp vbc {ref}
xarray vdd 0 vbp vbc {segments} iopa iona {array}
vmeasp iopa iop 0
vmeasn iona ion 0
xout vdd 0 iop ion tm outp outn iin serstep_out
viin iin 0 0.6
cvbp vbp 0 60f
cvbc vbc 0 60f
.end
"""

SEGMENT_NAMES = EIGHT_BIT.segment_names


def array_deck(env, version=EIGHT_BIT):
    controls = []
    for name in version.segment_names + [f"trim{bit}" for bit in range(trim.BITS)] + ["tm"]:
        controls.append(f"v{name} {name}_source 0 0")
        controls.append(f"r{name} {name}_source {name} 100")
    return ARRAY_DECK.format(header=env["HEADER"], netlist=env["NETLIST"], controls="\n".join(controls),
                             segments=" ".join(version.segment_names), ref=version.ref, array=version.array)


def array_run(env, folder, vdd, version=EIGHT_BIT):
    """Full scale against the trim legs, then each segment's current alone at the reset code, in uA."""
    segment_names = version.segment_names
    deck = Path(folder) / "array_session.sp"
    deck.write_text(array_deck(env, version))
    session = Session(deck, folder)
    try:
        session.run("option noopiter klu")

        def measure(code, on):
            commands = [f"alter vtrim{bit} dc = {level * vdd}" for bit, level in enumerate(_trim_pins(code))]
            commands += [f"alter v{name} dc = {vdd if name in on else 0}" for name in segment_names]
            commands.append("op")
            return 1e6 * session.value("i(vmeasp)", *commands)

        # the trim legs sum into the master, so code 0 and one code a leg give every code
        code0 = measure(0, segment_names)
        legs = [measure(1 << bit, segment_names) - code0 for bit in range(trim.BITS)]
        zero = measure(trim.RESET_CODE, [])
        segments = {name: measure(trim.RESET_CODE, [name]) - zero for name in segment_names}
    finally:
        session.close(Path(folder) / "array_session.log")
    return {"zero": zero, "segments": segments, "full_scale_code0": code0, "legs": legs}


# sample-and-difference circuit, one cycle of each kind of measurement

SD_KINDS = list(EIGHT_BIT.sd_kinds)
SD_START_US = 0.2
SD_WARMUP_US = 1.0
SD_SETTLE_US = 1.0
SD_WINDOW_US = 1.0
SD_CLOCK_US = 0.1
SD_EDGE_NS = 0.2
SD_STEP_NS = 5
SD_BIAS0_UNITS = EIGHT_BIT.bias0_units
SD_BIAS1_UNITS = EIGHT_BIT.bias1_units


def sd_schedule(version=EIGHT_BIT):
    """Window and edge times of the cycles, in us, on the sequencer's pattern with short gates."""
    cycles = []
    start = SD_START_US
    for number, kind in enumerate(version.sd_kinds):
        settle = SD_SETTLE_US + (SD_WARMUP_US if number == 0 else 0)
        down = (start + settle, start + settle + SD_WINDOW_US)
        s2_on = down[1] + SD_CLOCK_US
        step = s2_on + SD_CLOCK_US
        up = (step + SD_SETTLE_US, step + SD_SETTLE_US + SD_WINDOW_US)
        cycles.append({"kind": kind, "start": start, "down": down, "s1_off": down[1], "s2_on": s2_on,
                       "step": step, "up": up})
        start = up[1]
    return cycles, start


def _pwl(points, edge_us=SD_EDGE_NS * 1e-3):
    text = []
    level = points[0][1]
    text.append(f"0 {level}")
    for time_us, new in points[1:]:
        if new != level:
            text.append(f"{time_us:.4f}u {level}")
            text.append(f"{time_us + edge_us:.5f}u {new}")
            level = new
    return " ".join(text)


def sd_deck(env, version=EIGHT_BIT, trim_code=trim.RESET_CODE):
    cycles, stop = sd_schedule(version)
    unit_ua = version.unit_ua
    inputs, s1, s2, be0, be1 = [(0, 0.0)], [(0, 0)], [(0, 0)], [(0, 0)], [(0, 0)]
    s1.append((SD_START_US, 1))
    for cycle in cycles:
        name, units_a, units_b, bias0, bias1 = cycle["kind"]
        current_a, current_b = units_a * unit_ua, units_b * unit_ua
        inputs.append((cycle["start"], current_a))
        inputs.append((cycle["step"], current_b))
        s1 += [(cycle["start"], 1), (cycle["s1_off"], 0)]
        s2 += [(cycle["start"], 0), (cycle["s2_on"], 1)]
        be0.append((cycle["start"], bias0))
        be1.append((cycle["start"], bias1))
    vdd_points = lambda points: _pwl([(t, f"{{{level}*vdd}}") for t, level in points])
    trim_lines = []
    for bit, level in enumerate(_trim_pins(trim_code)):
        trim_lines.append(f"rtrim{bit} {'vdd' if level else '0'} trim{bit} 1k")
    lines = [
        "Serstep sample-and-difference circuit, gain and pedestal for the model",
        f".include {env['HEADER']}",
        f".include {env['NETLIST']}",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 10u",
        "rref vdd iref 100meg",
        "ven en_source 0 {vdd}",
        "ren en_source en 1k",
        *trim_lines,
        f"xref vdd 0 iref trim0 trim1 trim2 trim3 trim4 en vbp vbc {version.ref}",
        "cvbp vbp 0 60f",
        "cvbc vbc 0 60f",
        "* the resistor across the input stands for the output impedance of the baseline's array units",
        f"iinput vdd source pwl({_pwl([(t, f'{value:.6f}u') for t, value in inputs])})",
        f"rsource vdd source {version.source_ohm}",
        "vinput source iin 0",
        "ciin iin 0 20f",
        f"vsten sten_source 0 pwl({vdd_points([(0, 0), (SD_START_US, 1)])})",
        "rsten sten_source sten 1k",
        f"vs1 s1_source 0 pwl({vdd_points(s1)})",
        "rs1 s1_source s1 1k",
        f"vs2 s2_source 0 pwl({vdd_points(s2)})",
        "rs2 s2_source s2 1k",
        f"vbe0 be0_source 0 pwl({vdd_points(be0)})",
        "rbe0 be0_source be0 1k",
        f"vbe1 be1_source 0 pwl({vdd_points(be1)})",
        "rbe1 be1_source be1 1k",
        f"xsd vdd 0 vbp vbc iin s1 s2 be0 be1 sten iico {version.sd}",
        "* next stage: a pmos diode like the ico's input",
        "vload vdd loadsource 0",
        "xload iico iico loadsource vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "ciico iico 0 100f",
        ".control",
        "set num_threads=1",
        "save i(vload) i(vinput)",
        f"tran {SD_STEP_NS}n {stop:.4f}u",
    ]
    for number, cycle in enumerate(cycles):
        for phase in ("down", "up"):
            start, end = cycle[phase]
            lines.append(f"meas tran load_{phase}{number} avg i(vload) from={start:.4f}u to={end:.4f}u")
            lines.append(f"meas tran input_{phase}{number} avg i(vinput) from={start:.4f}u to={end:.4f}u")
            lines.append(f'echo "load_{phase}{number} = $&load_{phase}{number}"')
            lines.append(f'echo "input_{phase}{number} = $&input_{phase}{number}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", cycles


# ico alone, frequency against input current

ICO_CURRENTS_UA = (3.0, 4.0, 5.0)
ICO_START_US = 0.2
ICO_FIRST_US = 0.6
ICO_SETTLE_US = 0.2
ICO_WINDOW_US = 1.2
ICO_STEP_NS = 0.75


def ico_schedule():
    windows = []
    start = ICO_FIRST_US
    for current in ICO_CURRENTS_UA:
        windows.append((current, start, start + ICO_SETTLE_US, start + ICO_SETTLE_US + ICO_WINDOW_US))
        start += ICO_SETTLE_US + ICO_WINDOW_US
    return windows, start


def ico_deck(env):
    windows, stop = ico_schedule()
    points = [(0, f"{ICO_CURRENTS_UA[0]}u")] + [(start, f"{current}u") for current, start, _, _ in windows]
    lines = [
        "Serstep ICO alone, frequency against input current for the model",
        f".include {env['HEADER']}",
        f".include {env['NETLIST']}",
        f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "vdd vdd 0 {vdd}",
        "vccd vccd 0 {vccd}",
        f"vsten sten_source 0 pwl(0 0 {ICO_START_US}u 0 {ICO_START_US + 0.0002:.4f}u {{vdd}})",
        "rsten sten_source sten 1k",
        "xico vdd 0 iico sten cko serstep_ico",
        "* sink like the output mirror m3, with its cascode",
        f"iin vdd mirror pwl({_pwl(points, 0.02)})",
        "xmdc mirror cascode mirrord 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32",
        "xmd mirrord mirror 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32",
        "xmo sinkd mirror 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32",
        "xmc sink cascode sinkd 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32",
        "vcascode cascode 0 0.65",
        "vsense iico sink 0",
        "* counter clock input",
        "xload cko q 0 0 vccd vccd q sky130_fd_sc_hd__dfxtp_1",
        ".control",
        "set num_threads=1",
        "save v(cko) i(vsense)",
        f"tran {ICO_STEP_NS}n {stop:.4f}u",
        "wrdata ico_model.cko v(cko)",
    ]
    for number, (_, _, start, end) in enumerate(windows):
        lines.append(f"meas tran current{number} avg i(vsense) from={start:.4f}u to={end:.4f}u")
        lines.append(f'echo "current{number} = $&current{number}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", windows


# parameters

def sd_parameters(figures, cycles, version=EIGHT_BIT):
    """Standing ico current, gain, and pedestal against m1 current, from the s&d cycles."""
    rows = []
    for number, cycle in enumerate(cycles):
        name, units_a, _, bias0, bias1 = cycle["kind"]
        value = lambda key: 1e6 * _need(figures, f"{key}{number}", "s&d run")
        down, up = value("load_down"), value("load_up")
        step = value("input_up") - value("input_down")
        m1 = value("input_down") + (version.bias0_units * bias0 + version.bias1_units * bias1) * version.unit_ua
        rows.append((name, down, up - down, step, m1))
    kinds = {row[0]: row for row in rows}
    base, step = kinds["base"], kinds["step"]
    gain = (step[2] - base[2]) / (step[3] - base[3])
    residues = np.array([net - gain * size for _, _, net, size, _ in rows])
    m1 = np.array([row[4] for row in rows])
    slope, pedestal = np.polyfit(m1 - base[4], residues, 1)
    fit_error = float(np.max(np.abs(residues - (pedestal + slope * (m1 - base[4])))))
    return {
        "standing_ua": float(np.mean([row[1] for row in rows])),
        "gain": gain,
        "pedestal_ua": float(pedestal),
        "pedestal_slope": float(slope),
        "pedestal_m1_ua": base[4],
        "bias0_units": version.bias0_units,
        "bias1_units": version.bias1_units,
    }, fit_error


def ico_parameters(folder, windows, figures, level):
    """Frequency at each held input current, and the delay from sten to the first edge."""
    time, value = load_waveform(Path(folder) / "ico_model.cko")
    edges = rising_edges(time, value, level)
    parameters = {}
    for number, (_, _, start, end) in enumerate(windows):
        inside = edges[(edges >= start * 1e-6) & (edges < end * 1e-6)]
        if inside.size < 3:
            raise ModelError(f"ico run: {inside.size} edges in window {number}")
        parameters[f"ico_current{number}_ua"] = 1e6 * _need(figures, f"current{number}", "ico run")
        parameters[f"ico_frequency{number}_mhz"] = (inside.size - 1) / (inside[-1] - inside[0]) / 1e6
    started = edges[edges > ICO_START_US * 1e-6]
    if started.size == 0:
        raise ModelError("ico run: no edge after sten")
    parameters["ico_start_ns"] = (started[0] - ICO_START_US * 1e-6) * 1e9
    currents = [parameters[f"ico_current{k}_ua"] for k in range(len(windows))]
    if any(b <= a for a, b in zip(currents, currents[1:])):
        raise ModelError(f"ico run: input currents {currents} do not rise")
    return parameters


def array_parameters(array, version=EIGHT_BIT):
    parameters = {"zero_ua": array["zero"]}
    for name in version.segment_names:
        parameters[f"{name}_ua"] = array["segments"][name]
    parameters["full_scale_code0_ua"] = array["full_scale_code0"]
    for bit, leg in enumerate(array["legs"]):
        parameters[f"trim{bit}_ua"] = leg
    return parameters


def write_parameters(path, parameters):
    lines = []
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ModelError(f"model parameter {name} is not finite")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def _need(figures, name, source):
    if name not in figures:
        raise ModelError(f"{source}: no {name}")
    return figures[name]


# block runs

def block_runs(env, folder, vdd, version=EIGHT_BIT, jobs=None):
    """Array, sample-and-difference and ICO runs, SERSTEP_MODEL_JOBS of them at once (1 by default)."""
    folder = Path(folder)
    if jobs is None:
        jobs = int(os.environ.get("SERSTEP_MODEL_JOBS", "1"))
    sd_text, sd_cycles = sd_deck(env, version)
    ico_text, ico_windows = ico_deck(env)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        array_future = pool.submit(array_run, env, folder, vdd, version)
        sd_future = pool.submit(simulate, "sd_model", sd_text, folder)
        ico_future = pool.submit(simulate, "ico_model", ico_text, folder)
        array, sd_figures, ico_figures = array_future.result(), sd_future.result(), ico_future.result()
    selftest, fit_error = sd_parameters(sd_figures, sd_cycles, version)
    selftest.update(ico_parameters(folder, ico_windows, ico_figures, vdd / 2))
    selftest["noise_ua"] = version.noise_ua
    selftest["standing_sigma_ua"] = version.standing_sigma_ua
    return array_parameters(array, version), selftest, fit_error


# icarus

MODEL_SOURCES = ["model/serstep_model_bench.sv", "model/serstep_analog_model.sv",
                 "rtl/serstep_logic.sv", "rtl/serstep10_logic.sv", "rtl/serstep_counter.sv"]


def compile_model(folder, bits=8, cycles=None):
    """The model bench of one version; cycles sets the 10-bit logic's production cycles a measurement."""
    name = "serstep_model" if bits == 8 else f"serstep{bits}_model"
    if cycles is not None:
        name += f"_{cycles}"
    vvp = Path(folder) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-o", str(vvp), "-s", "serstep_model_bench",
               f"-Pserstep_model_bench.BITS={bits}"]
    if cycles is not None:
        if bits == 8:
            raise ModelError("the 8-bit logic has its own cycles a measurement")
        command.append(f"-Pserstep_model_bench.CYCLES={cycles}")
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    _run(command, folder, f"iverilog_{name}")
    return vvp


def _run(command, folder, name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "model:" in result.stdout:
        raise ModelError(f"{name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def full_scale_table(folder, vvp, array_file):
    path = Path(folder) / "full_scale.txt"
    _run(["vvp", "-n", str(vvp), f"+array={array_file}", f"+full_scale={path}"], folder, "model_trim")
    table = {}
    for line in path.read_text().splitlines()[1:]:
        code, value = line.split()
        table[int(code)] = float(value)
    if sorted(table) != list(range(TRIM_CODES)):
        raise ModelError(f"{path}: not every trim code")
    return table


def run_sequence(folder, vvp, array_file, selftest_file, trim_code, source, name="model", noise_seed=1):
    folder = Path(folder)
    paths = {key: folder / f"{name}_{key}.txt" for key in ("counts", "levels", "phases")}
    _run(["vvp", "-n", str(vvp), f"+array={array_file}", f"+selftest={selftest_file}", f"+trim={trim_code}",
          f"+counts={paths['counts']}", f"+levels={paths['levels']}", f"+phases={paths['phases']}",
          f"+source={source}", f"+noise_seed={noise_seed}"], folder, f"{name}_sequence")
    return paths


def gate_phases(path):
    """Unquantised count of every gate, in order, from the ico phase at its edges."""
    gates = []
    opened = None
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3 or fields[0] not in ("open", "close"):
            raise ModelError(f"{path}:{number}: unreadable line {line!r}")
        phase = float(fields[2])
        if fields[0] == "open":
            opened = phase
        elif opened is None:
            raise ModelError(f"{path}:{number}: gate closes before it opens")
        else:
            gates.append(phase - opened)
            opened = None
    return gates


def counts_per_lsb(gates, cycles, levels, base=0, step=1):
    """Net count of the b0 step over the baseline a cycle, unquantised, over the b0 step in mean-step LSB.

    gates holds every gate's count in sequence order, down then up in each cycle.
    """
    per_measurement = 2 * cycles
    if len(gates) < per_measurement * (max(base, step) + 1):
        raise ModelError(f"{len(gates)} gates, too few for measurements {base} and {step}")

    def net(index):
        own = gates[index * per_measurement:(index + 1) * per_measurement]
        return sum(up - down for down, up in zip(own[0::2], own[1::2])) / cycles

    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    step_lsb = (levels[1] - levels[0]) / lsb
    if not abs(step_lsb) > 0.1:
        raise ModelError(f"b0 step of {step_lsb:g} LSB is too small to scale")
    return (net(step) - net(base)) / step_lsb


def planted_parameters(array, errors, version=EIGHT_BIT):
    """Array parameters with thermometer segment errors, in LSB of the mean unit, added to the segments."""
    names = [f"{name}_ua" for name in version.segment_names]
    unit = sum(array[name] for name in names) / version.levels
    planted = dict(array)
    for segment, error in errors.items():
        planted[f"t{segment}_ua"] += error * unit
    return planted
