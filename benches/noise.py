import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from serstep.edges import EdgeError, load_waveform, rising_edges  # noqa: E402
from serstep.spice import FIGURE, SpiceError, run_deck  # noqa: E402

BOLTZMANN = 1.380649e-23

# self-test timing in s: the down gate, S1 opening as it closes, and the up gate 52 clocks
# after it opened; the second cycle starts after a counter read of a few clocks and a 1 us settle
GATE = 4e-6
UP_DELAY = 5.2e-6
CYCLE = 10.7e-6
CYCLES = 2

RING_STAGES = 4
STEP_NS = 0.75
LOW_WINDOW = (0.9e-6, 2.2e-6)
HIGH_WINDOW = (3.0e-6, 4.4e-6)

NOISE_SWEEP = "dec 10 1 10g"
WINDOW_POINTS = 400001
RING_BALANCE_V = 1e-3



@dataclass(frozen=True)
class Version:
    ref: str
    array: str
    sd: str
    thermo: int
    binary: int
    cycles: int
    lsb_ua: float


# the 10-bit figures are for one cycle, which sizes the model's noise current a cycle
VERSIONS = {
    8: Version("serstep_ref", "serstep_array", "serstep_sd", 15, 4, CYCLES, 1.0),
    10: Version("serstep10_ref", "serstep10_array", "serstep10_sd", 31, 5, 1, 0.25),
}


# measurement t7: code A on the binary segments, code B on segment t7 alone
def codes(version):
    return {"t": [], "b": list(range(version.binary))}, {"t": [7], "b": []}


class BenchError(RuntimeError):
    pass


def environment(version):
    try:
        env = {name: os.environ[f"SIGNOFF_{name}"] for name in ("HEADER", "NETLIST", "DIR", "VDD", "TEMP")}
        env["PDK_ROOT"] = os.environ["PDK_ROOT"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff")
    env["TEMP"] = float(env["TEMP"])
    env["VERSION"] = version
    return env


# netlist parts

def subcircuit(text, name):
    lines = text.splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            start = number
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:number + 1]
    raise BenchError(f"netlist has no subcircuit {name}")


def is_mos(words):
    return (len(words) >= 6 and words[0][0].lower() == "x"
            and re.match(r"sky130_fd_pr__[np]fet", words[5].lower()) is not None)


def memory_devices(text, sd="serstep_sd"):
    """Instance names of M1, the devices of the sample-and-difference circuit whose gate is the memory node g1."""
    names = []
    for line in subcircuit(text, sd)[1:-1]:
        words = line.split()
        if is_mos(words) and words[2].lower() == "g1":
            names.append((words[0].lower(), words[5].lower()))
    if not names:
        raise BenchError(f"{sd} has no device with its gate on g1")
    return names


def memory_capacitors(text, sd="serstep_sd"):
    """Instance names of C1, the MIM capacitors of the sample-and-difference circuit on the memory node g1."""
    names = []
    for line in subcircuit(text, sd)[1:-1]:
        words = line.split()
        if (len(words) >= 4 and words[0][0].lower() == "x" and "cap_mim" in words[3].lower()
                and "g1" in (words[1].lower(), words[2].lower())):
            names.append(words[0].lower())
    if not names:
        raise BenchError(f"{sd} has no MIM capacitor on g1")
    return names


def open_ring(text):
    """serstep_ico with the first stage's inputs on two new ports, ring_p and ring_m.

    In a flat netlist the first stage's pair drives o1p or o1m from a gate on o4p or o4m; in the
    schematic the stage is an instance with its outputs on o1p and o1m.
    """
    lines = subcircuit(text, "serstep_ico")
    rename = {"o4p": "ring_p", "o4m": "ring_m"}
    header = lines[0].split()
    header[1] = "serstep_ico_open"
    body = []
    moved = set()
    for line in lines[1:-1]:
        words = line.split()
        if is_mos(words) and words[2].lower() in rename and {"o1p", "o1m"} & {words[1].lower(), words[3].lower()}:
            moved.add(words[2].lower())
            words[2] = rename[words[2].lower()]
            line = " ".join(words)
        elif (words and words[0][0].lower() == "x" and len(words) >= 9
              and words[-1].lower() == "serstep_ico_stage" and [w.lower() for w in words[7:9]] == ["o1p", "o1m"]):
            moved.update(w.lower() for w in words[5:7])
            words[5:7] = [rename.get(w.lower(), w) for w in words[5:7]]
            line = " ".join(words)
        body.append(line)
    if moved != {"o4p", "o4m"}:
        raise BenchError("could not find the first ring stage's inputs in serstep_ico")
    return "\n".join([" ".join(header + ["ring_p", "ring_m"])] + body + [".ends serstep_ico_open"]) + "\n"


# decks

def controls(code, version=VERSIONS[8]):
    thermometer = ["high" if k in code["t"] else "low" for k in range(version.thermo)]
    binary = ["high" if k in code["b"] else "low" for k in range(version.binary)]
    return " ".join(thermometer + binary)


def core_deck(env, title, code, s1, s2, extra):
    version = env["VERSION"]
    return f"""{title}
.include {env['HEADER']}
.include {env['NETLIST']}
.include {env['OPEN']}

* supply and reference at its reset trim
vdd vdd 0 {{vdd}}
iref vdd iref 10u
rref vdd iref 100meg
ven en_source 0 {{vdd}}
ren en_source en 1k
rtrimlow trimlow 0 1k
rtrimhigh vdd trimhigh 1k
xref vdd 0 iref trimlow trimlow trimlow trimlow trimhigh en vbp vbc {version.ref}
cvbp vbp 0 60f
cvbc vbc 0 60f

* array straight into the memory input, its other side into a load like the output stage's;
* S0 is left out, since a switch in series with a current source adds no noise current
rlow low 0 1k
rhigh vdd high 1k
xarray vdd 0 vbp vbc {controls(code, version)} iop ion {version.array}
xload ion 0 0 sky130_fd_pr__res_high_po w=1.41 l=7.48
vinput iop iin 0
ciin iin 0 20f

* sample-and-difference circuit
rs1 {s1} s1 1k
rs2 {s2} s2 1k
rbe0 be0 0 1k
rbe1 be1 0 1k
rsten vdd sten 1k
xsd vdd 0 vbp vbc iin s1 s2 be0 be1 sten iicosd {version.sd}
vico iicosd iico 0

* ico with its first stage held at the balanced level, so the ring has a stable operating point
xico vdd 0 iico sten cko ring ring serstep_ico_open
vring ring 0 0.4
ccko cko 0 5f
iprobeico 0 iico dc 0 ac 1
{extra}
"""


BALANCE = """* first stage input at the level the other stages settle to
op
let level = v(xico.o2p)
alter vring dc = $&level
op
let level = v(xico.o2p)
alter vring dc = $&level
op
let spread = abs(v(xico.o2p) - v(xico.o2m))
let iico_ua = -i(vico) / 1u
let input_ua = i(vinput) / 1u
let level = v(xico.o2p)
echo "ring_level_v = $&level"
echo "ring_spread_v = $&spread"
echo "iico_ua = $&iico_ua"
echo "input_ua = $&input_ua"
"""


def sample_deck(env):
    extra = "iprobe 0 iin dc 0 ac 1\n"
    extra += "\n.control\nset num_threads=1\n" + BALANCE
    extra += """let hold = v(xsd.g1)
echo "g1_v = $&hold"
"""
    for name, model in env["M1"]:
        extra += f'let gm = @m.xsd.{name}.m{model}[gm]\necho "m1_gm_s = $&gm"\n'
    for name in env["C1"]:
        extra += f'let c = @c.xsd.{name}.c1[capacitance]\necho "c1_f = $&c"\n'
    extra += f"""
* memory node, input current, ring stage
noise v(xsd.g1) iprobe {NOISE_SWEEP} 1
setplot previous
write sample_g1.raw
noise v(iico) iprobeico {NOISE_SWEEP} 1
setplot previous
write sample_ico.raw
noise v(xico.o1p, xico.o1m) iprobeico {NOISE_SWEEP} 1
setplot previous
wrdata stage.txt onoise_spectrum
.endc
.end
"""
    return core_deck(env, "Serstep noise estimate, sample phase", codes(env["VERSION"])[0], "vdd", "0", extra)


def difference_deck(env, hold):
    extra = f"""
* the memory gate held at its sampled level, since .noise needs a dc operating point
vhold xsd.g1 0 {hold!r}

.control
set num_threads=1
{BALANCE}
* memory gate to ico current, by a small dc step
let base = -i(vico)
set base = $&base
alter vhold dc = {hold + 1e-3!r}
op
let transfer = (-i(vico) - $base) / 1e-3
echo "hold_transfer_s = $&transfer"
alter vhold dc = {hold!r}

noise v(iico) iprobeico {NOISE_SWEEP} 1
setplot previous
write difference_ico.raw
.endc
.end
"""
    return core_deck(env, "Serstep noise estimate, difference phase", codes(env["VERSION"])[1], "0", "vdd", extra)


def ico_deck(env):
    return f"""Serstep noise estimate, ico gain and ring slew
.include {env['HEADER']}
.include {env['NETLIST']}
.include {env['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {{vdd}}
vccd vccd 0 {{vccd}}
vsten sten_source 0 pwl(0 0 0.1u 0 0.1002u {{vdd}})
rsten sten_source sten 1k

xico vdd 0 iico sten cko serstep_ico

* sink like the output mirror m3, 4 ua then 5 ua
iin vdd mirror pwl(0 4u 2.2u 4u 2.22u 5u)
xmdc mirror cascode mirrord 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xmd mirrord mirror 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xmo sinkd mirror 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xmc sink cascode sinkd 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
vcascode cascode 0 0.65
vsense iico sink 0

* counter clock input
xclock cko q 0 0 vccd vccd q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(cko) v(xico.o1p) v(xico.o1m) i(vsense)
tran {STEP_NS}n 4.4u
meas tran low_current avg i(vsense) from=0.9u to=2.2u
meas tran high_current avg i(vsense) from=3u to=4.4u
let low_ua = low_current / 1u
let high_ua = high_current / 1u
echo "low_current_ua = $&low_ua"
echo "high_current_ua = $&high_ua"
wrdata ico_tran.txt v(cko) v(xico.o1p) v(xico.o1m)
.endc
.end
"""


# running



def simulate(name, text, directory):
    try:
        log = run_deck(name, text, directory)
    except SpiceError as error:
        raise BenchError(str(error))
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        if line.lstrip().startswith("Error") or "simulation(s) aborted" in line:
            raise BenchError(f"{log}: {line.strip()}")
        match = FIGURE.match(line)
        if match:
            try:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                raise BenchError(f"{log}: unreadable figure line {line!r}")
    return figures


def need(figures, name, source, every=False):
    if name not in figures:
        raise BenchError(f"{source}: no {name}")
    return figures[name] if every else figures[name][-1]


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, by name."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 2:
                names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    if "complex" in fields.get("Flags", ""):
        raise BenchError(f"{path}: complex data")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no size in the header")
    if len(names) != count:
        raise BenchError(f"{path}: {len(names)} names for {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise BenchError(f"{path}: {len(body)} bytes for {count} x {points} values")
    values = np.frombuffer(body, dtype="<f8")
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: non-finite noise")
    return {name: values[:, k] for k, name in enumerate(names)}


# noise spectra

def device_totals(vectors):
    """Output noise density of each noise-making element, without its parts."""
    totals = {}
    for name, value in vectors.items():
        if name.startswith("onoise.m."):
            path = name[len("onoise.m."):]
            if path.split(".")[-1].startswith("m"):
                totals["m." + path] = value
        elif name.startswith("onoise_") and name != "onoise_spectrum":
            path = name[len("onoise_"):]
            if not (path.endswith("_thermal") or path.endswith("_1overf")):
                totals[path] = value
    return totals


def block_of(element, memory):
    path = element.split(".")
    if len(path) < 3:
        return "bench"
    if path[1] == "xsd" and path[2] in memory:
        return "m1"
    return {"xref": "reference", "xarray": "array", "xsd": "sd", "xico": "ico"}.get(path[1], "bench")


def spectra(path):
    """Frequency, each element's noise density squared referred to the input source, and the gain."""
    vectors = read_raw(path)
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise BenchError(f"{path}: no {name}")
    total = vectors["onoise_spectrum"]
    if np.any(total <= 0) or np.any(vectors["inoise_spectrum"] <= 0):
        raise BenchError(f"{path}: noise not positive")
    gain = total / vectors["inoise_spectrum"]
    elements = device_totals(vectors)
    if not elements:
        raise BenchError(f"{path}: no noise of single elements")
    squares = np.zeros_like(total)
    for element, value in elements.items():
        if np.any(value < 0):
            raise BenchError(f"{path}: negative noise from {element}")
        squares += value ** 2
    if np.max(np.abs(squares / total ** 2 - 1)) > 0.01:
        raise BenchError(f"{path}: the elements' noise does not add up to the total")
    return vectors["frequency"], {element: (value / gain) ** 2 for element, value in elements.items()}, gain


# count windows

def windows(frequency, cycles=CYCLES):
    """Transforms of the up gates, the down gates and the held sample of one measurement.

    The held sample is taken as S1 opens at the end of a down gate and stands for the whole
    up gate, so it counts as the gate length times its value.
    """
    omega = 2 * np.pi * frequency
    box = GATE * np.sinc(frequency * GATE)
    up = np.zeros(frequency.shape, dtype=complex)
    down = np.zeros_like(up)
    held = np.zeros_like(up)
    for cycle in range(cycles):
        start = cycle * CYCLE
        down += box * np.exp(-1j * omega * (start + GATE / 2))
        up += box * np.exp(-1j * omega * (start + UP_DELAY + GATE / 2))
        held += GATE * np.exp(-1j * omega * (start + GATE))
    return up, down, held


def fine(frequency, density, grid):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-60))))


def integrate(grid, values):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def gate_variance(frequency, up, down, cross, points=WINDOW_POINTS, cycles=CYCLES):
    """Variance of the net charge of one measurement, up gates less down gates, in A2 s2.

    up and down are the current noise densities squared (A2/Hz) in the two phases, and cross
    the sum over elements of the square root of their product: an element that feeds the ico
    in both phases does so by the same path, so its low-frequency noise cancels.
    """
    grid = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), points)
    up_window, down_window, _ = windows(grid, cycles)
    values = (fine(frequency, up, grid) * np.abs(up_window) ** 2
              + fine(frequency, down, grid) * np.abs(down_window) ** 2
              - 2 * fine(frequency, cross, grid) * np.real(up_window * np.conj(down_window)))
    return integrate(grid, values)


def held_variance(frequency, held, points=WINDOW_POINTS, cycles=CYCLES):
    """Variance of the held samples' charge over the up gates of one measurement, in A2 s2."""
    grid = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), points)
    _, _, held_window = windows(grid, cycles)
    return integrate(grid, fine(frequency, held, grid) * np.abs(held_window) ** 2)


def band_rms(frequency, density, low, points=WINDOW_POINTS):
    grid = np.logspace(np.log10(low), np.log10(frequency[-1]), points)
    return np.sqrt(integrate(grid, fine(frequency, density ** 2, grid)))


# ring

def ring_timing(time, plus, minus, start, stop):
    """Mean slew (V/s) of the differential stage output at its zero crossings within a window."""
    difference = plus - minus
    sign = np.signbit(difference)
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    index = index[(time[index] >= start) & (time[index + 1] <= stop)]
    if index.size < 4:
        raise BenchError("too few ring transitions in the window")
    slopes = (difference[index + 1] - difference[index]) / (time[index + 1] - time[index])
    return float(np.mean(np.abs(slopes)))


def frequency_between(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 10:
        raise BenchError("too few ico edges in the window")
    return (inside.size - 1) / (inside[-1] - inside[0])


def gate_jitter_counts(frequency, transition_jitter, gate=GATE, stages=RING_STAGES):
    """Count error (rms) of one gate from independent white transition jitter.

    A ring of n differential stages makes 2 n transitions a period, so a gate of length T holds
    2 n f T of them, and their timing errors add as a random walk.
    """
    transitions = 2 * stages * frequency * gate
    return frequency * transition_jitter * np.sqrt(transitions)


def quantisation_counts(edges=4 * CYCLES):
    # a uniform phase at each gate edge
    return np.sqrt(edges / 12)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bits", type=int, choices=sorted(VERSIONS), default=8)
    version = VERSIONS[parser.parse_args(argv).bits]
    cycles = version.cycles
    env = environment(version)
    directory = Path(env["DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    netlist = Path(env["NETLIST"]).read_text()
    env["M1"] = memory_devices(netlist, version.sd)
    env["C1"] = memory_capacitors(netlist, version.sd)
    memory = {name for name, _ in env["M1"]}
    open_path = directory / "ico_open.spice"
    open_path.write_text(open_ring(netlist))
    env["OPEN"] = str(open_path)

    sample = simulate("sample", sample_deck(env), directory)
    hold = need(sample, "g1_v", "sample")
    difference = simulate("difference", difference_deck(env, hold), directory)
    ico = simulate("ico", ico_deck(env), directory)
    for figures, source in ((sample, "sample"), (difference, "difference")):
        if need(figures, "ring_spread_v", source) > RING_BALANCE_V:
            raise BenchError(f"{source}: the opened ring did not settle at its balanced point")

    print("noise estimate from .noise, since ngspice has no periodic noise analysis and its devices "
          "are silent in transient")

    # step and memory gain
    step = (need(difference, "iico_ua", "difference") - need(sample, "iico_ua", "sample")) * 1e-6
    step_input = (need(difference, "input_ua", "difference") - need(sample, "input_ua", "sample")) * 1e-6
    # a higher memory gate takes current from the ico
    transfer = -need(difference, "hold_transfer_s", "difference")
    if not (step > 0 and step_input > 0 and transfer > 0):
        raise BenchError("step or memory gain has the wrong sign")
    print(f"step_ico_ua = {step * 1e6:.5f}")
    print(f"step_input_ua = {step_input * 1e6:.5f}")
    print(f"m1_gm_us = {sum(need(sample, 'm1_gm_s', 'sample', every=True)) * 1e6:.2f}")
    print(f"hold_transfer_us = {transfer * 1e6:.2f}")
    lsb_charge = cycles * GATE * step

    # held sample
    frequency, g1, g1_gain = spectra(directory / "sample_g1.raw")
    print(f"m1_gm_loop_us = {1e6 / g1_gain[0]:.2f}")
    temperature = env["TEMP"] + 273.15
    capacitance = sum(need(sample, "c1_f", "sample", every=True))
    print(f"c1_pf = {capacitance * 1e12:.4f}")
    print(f"kt_c1_uv = {np.sqrt(BOLTZMANN * temperature / capacitance) * 1e6:.3f}")
    g1_volts = band_rms(frequency, np.sqrt(sum(g1.values())) * g1_gain, frequency[0])
    print(f"g1_noise_uv = {g1_volts * 1e6:.3f}")
    held_blocks = {}
    for element, density in g1.items():
        block = block_of(element, memory)
        held_blocks[block] = held_blocks.get(block, 0) + density * (g1_gain * transfer) ** 2
    held = 0.0
    for block, density in sorted(held_blocks.items()):
        part = held_variance(frequency, density, cycles=cycles)
        held += part
        print(f"held noise from {block}: {np.sqrt(part) / lsb_charge:.5f} LSB")

    # gates
    _, down, _ = spectra(directory / "sample_ico.raw")
    _, up, _ = spectra(directory / "difference_ico.raw")
    gate = 0.0
    for block in sorted({block_of(element, memory) for element in set(up) | set(down)}):
        zero = np.zeros_like(frequency)
        members = [e for e in set(up) | set(down) if block_of(e, memory) == block]
        up_block = sum((up.get(e, zero) for e in members), zero)
        down_block = sum((down.get(e, zero) for e in members), zero)
        cross = sum((np.sqrt(up.get(e, zero) * down.get(e, zero)) for e in members), zero)
        part = gate_variance(frequency, up_block, down_block, cross, cycles=cycles)
        gate += part
        print(f"gate noise from {block}: {np.sqrt(part) / lsb_charge:.5f} LSB")

    # ico gain and ring jitter
    time, cko = load_waveform(directory / "ico_tran.txt")
    wave = np.loadtxt(directory / "ico_tran.txt", ndmin=2)
    edges = rising_edges(time, cko, float(env["VDD"]) / 2)
    low = frequency_between(edges, *LOW_WINDOW)
    high = frequency_between(edges, *HIGH_WINDOW)
    current = (need(ico, "high_current_ua", "ico") - need(ico, "low_current_ua", "ico")) * 1e-6
    ico_gain = (high - low) / current
    counts_per_lsb = ico_gain * step * GATE
    slew = ring_timing(wave[:, 0], wave[:, 3], wave[:, 5], *LOW_WINDOW)
    # Differential noise slower than a period shifts the rising and falling crossings apart and
    # cancels over the period, so only the stage noise above the ring frequency is taken, as
    # independent white transitions. Flicker upconversion and the frequency noise of the tails
    # and the replica bias are not covered.
    stage = np.loadtxt(directory / "stage.txt", ndmin=2)
    stage_volts = band_rms(stage[:, 0], stage[:, 1], low)
    transition = stage_volts / slew
    jitter_counts = np.sqrt(2 * cycles) * gate_jitter_counts(low, transition)
    print(f"ico_mhz = {low / 1e6:.4f}")
    print(f"ico_gain_mhz_per_ua = {ico_gain / 1e12:.4f}")
    print(f"counts_per_lsb = {counts_per_lsb:.3f}")
    print(f"stage_noise_mv = {stage_volts * 1e3:.4f}")
    print(f"stage_slew_v_per_ns = {slew * 1e-9:.4f}")
    print(f"transition_jitter_ps = {transition * 1e12:.4f}")

    # terms, a measurement
    # held and gate parts add as independent, which overstates them by a few percent, since the
    # difference cancels part of M1's flicker and of the reference's slow noise
    held_lsb = np.sqrt(held) / lsb_charge
    gate_lsb = np.sqrt(gate) / lsb_charge
    jitter_lsb = jitter_counts / (cycles * counts_per_lsb)
    quantisation_lsb = quantisation_counts(4 * cycles) / (cycles * counts_per_lsb)
    noise_lsb = np.sqrt(held_lsb ** 2 + gate_lsb ** 2 + jitter_lsb ** 2)
    for name, value in (("held_noise_lsb", held_lsb), ("gate_noise_lsb", gate_lsb),
                        ("ico_jitter_lsb", jitter_lsb), ("noise_lsb", noise_lsb),
                        ("quantisation_lsb", quantisation_lsb),
                        ("repeatability_lsb", np.hypot(noise_lsb, quantisation_lsb))):
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.5f}")

    # the same noise as a held current a cycle at the memory input, which the model draws each time S1 opens
    model_noise = noise_lsb * np.sqrt(cycles) * step_input * 1e6
    if not np.isfinite(model_noise):
        raise BenchError("model_noise_ua is not finite")
    print(f"model_noise_ua = {model_noise:.5f}")

    for name in ("sample_g1", "sample_ico", "difference_ico"):
        (directory / f"{name}.raw").unlink()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, EdgeError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
