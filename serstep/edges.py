import argparse
import math
import os
import re
import sys
import warnings

import numpy as np


class EdgeError(ValueError):
    pass


def load_waveform(path):
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise EdgeError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise EdgeError(f"{path}: no waveform")
    time, value = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise EdgeError(f"{path}: non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise EdgeError(f"{path}: time does not increase")
    return time, value


def rising_edges(time, value, level):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def gate_edges(time, value, low, high, start, stop):
    """Rising edges inside (start, stop], each counted where it passes high after a visit below low,
    so that numerical ringing about one level counts nothing."""
    if not low < high:
        raise EdgeError("the low level must lie below the high one")
    if stop <= start:
        raise EdgeError("gate closes before it opens")
    time = np.asarray(time, dtype=float)
    if time[0] > start or time[-1] < stop:
        raise EdgeError(f"waveform from {time[0]:g} to {time[-1]:g} s does not cover the gate")
    armed = False
    found = 0
    for when, level in zip(time, value):
        if level < low:
            armed = True
        elif level > high and armed:
            armed = False
            if start < when <= stop:
                found += 1
    return found


def phase(edges, when):
    # whole periods counted from the first edge, interpolated between edges
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or when < edges[0] or when > edges[-1]:
        raise EdgeError(f"no edges around {when:g} s")
    k = int(np.searchsorted(edges, when, side="right")) - 1
    k = min(k, edges.size - 2)
    return k + (when - edges[k]) / (edges[k + 1] - edges[k])


def count(edges, start, stop):
    if stop <= start:
        raise EdgeError("gate closes before it opens")
    return phase(edges, stop) - phase(edges, start)


def net_count(edges, down, up):
    return count(edges, *up) - count(edges, *down)


def start_time(edges, since, tolerance=0.01, last=20):
    # first edge from which every period stays within tolerance of the final period
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= since]
    if edges.size < last + 2:
        raise EdgeError("too few edges to find the final period")
    periods = np.diff(edges)
    final = float(np.mean(periods[-last:]))
    outside = np.nonzero(np.abs(periods / final - 1) > tolerance)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if first >= periods.size - last:
        raise EdgeError("period has not settled")
    return edges[first] - since, final


def read_figure(path, name):
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)")
    found = []
    try:
        with open(path) as log:
            for line in log:
                match = pattern.match(line)
                if match:
                    found.append(float(match.group(1)))
    except (OSError, ValueError) as error:
        raise EdgeError(f"{path}: {error}") from error
    if len(found) != 1 or not math.isfinite(found[0]):
        raise EdgeError(f"{path}: expected one finite {name}, found {found}")
    return found[0]


def gain_command(args):
    folder = args.folder
    base = rising_edges(*load_waveform(os.path.join(folder, args.base)), args.level)
    step = rising_edges(*load_waveform(os.path.join(folder, args.step)), args.level)
    down, up = tuple(args.down), tuple(args.up)
    step_down = tuple(args.step_down) if args.step_down else down
    step_up = tuple(args.step_up) if args.step_up else up
    base_net = net_count(base, down, up)
    step_net = net_count(step, step_down, step_up)
    step_lsb = read_figure(os.path.join(folder, args.log), args.step_figure)
    if abs(step_lsb) < 0.1:
        raise EdgeError(f"step of {step_lsb} LSB is too small to scale")
    print(f"base_net_counts = {base_net:.4f}")
    print(f"step_net_counts = {step_net:.4f}")
    print(f"counts_per_lsb = {(step_net - base_net) / step_lsb:.4f}")


def startup_command(args):
    edges = rising_edges(*load_waveform(os.path.join(args.folder, args.wave)), args.level)
    start, final = start_time(edges, args.since, args.tolerance)
    print(f"start_ns = {start * 1e9:.2f}")
    print(f"final_period_ns = {final * 1e9:.3f}")


def gate_command(args):
    time, value = load_waveform(os.path.join(args.folder, args.wave))
    supply = 2 * args.level
    found = gate_edges(time, value, 0.3 * supply, 0.7 * supply, *args.gate)
    print(f"{args.figure} = {found}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m serstep.edges")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--level", type=float, default=None, help="threshold in V, default vdd/2")
    commands = parser.add_subparsers(dest="command", required=True)

    gain = commands.add_parser("gain")
    gain.add_argument("--base", required=True)
    gain.add_argument("--step", required=True)
    gain.add_argument("--down", type=float, nargs=2, required=True)
    gain.add_argument("--up", type=float, nargs=2, required=True)
    # the step's own gates, where one waveform holds both cycles
    gain.add_argument("--step-down", type=float, nargs=2)
    gain.add_argument("--step-up", type=float, nargs=2)
    gain.add_argument("--log", default="run.log")
    gain.add_argument("--step-figure", default="step_lsb")

    startup = commands.add_parser("startup")
    startup.add_argument("--wave", required=True)
    startup.add_argument("--since", type=float, required=True)
    startup.add_argument("--tolerance", type=float, default=0.01)

    gate = commands.add_parser("gate")
    gate.add_argument("--wave", required=True)
    gate.add_argument("--gate", type=float, nargs=2, required=True)
    gate.add_argument("--figure", default="gate_counts")

    args = parser.parse_args(argv)
    if args.level is None:
        args.level = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2
    try:
        if args.command == "gain":
            gain_command(args)
        elif args.command == "gate":
            gate_command(args)
        else:
            startup_command(args)
    except EdgeError as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
