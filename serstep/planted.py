"""Bench copy of the array with known thermometer segment errors."""

import math
import re

SEGMENTS = 15
UNITS = 16

_LINE = re.compile(r"^t(\d+)\s+([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
_SOURCE_WIDTH = "w={4*n}"
_MID_WIRE = "{2e-15+0.5e-15*n}"


class PlantError(ValueError):
    pass


def read_pattern(text):
    """Segment index to error in LSB, from lines 't<k> <error>'."""
    errors = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        match = _LINE.match(line)
        if not match:
            raise PlantError(f"line {number}: expected 't<segment> <error in LSB>', got {raw!r}")
        segment, error = int(match.group(1)), float(match.group(2))
        if segment >= SEGMENTS:
            raise PlantError(f"line {number}: segment t{segment} does not exist")
        if segment in errors:
            raise PlantError(f"line {number}: t{segment} is given twice")
        if not math.isfinite(error) or abs(error) >= UNITS:
            raise PlantError(f"line {number}: error {error} LSB is out of range")
        errors[segment] = error
    if not errors:
        raise PlantError("the pattern plants no error")
    return errors


def subcircuit(netlist, name):
    """Text of one .subckt block, continuation lines included."""
    lines = netlist.splitlines()
    for start, line in enumerate(lines):
        match = _SUBCKT.match(line.strip())
        if match and match.group(1).lower() == name.lower():
            for stop in range(start + 1, len(lines)):
                if lines[stop].strip().lower().startswith(".ends"):
                    return "\n".join(lines[start:stop + 1])
            raise PlantError(f"subcircuit {name} has no .ends")
    raise PlantError(f"no subcircuit {name} in the netlist")


def planted_array(netlist, errors, suffix="planted", static=()):
    """serstep_array_<suffix>: the array with each listed segment's source finger width scaled.

    A segment of 16 units with an error of e LSB gets source fingers (16 + e) / 16 wide,
    so its current moves by about e units. The DC bench measures the real step on the same copy.

    Unplanted segments in static, whose control a run never changes, become one segment of
    their summed fingers. They sit at the same node voltages, so the merge is exact in the
    nominal bench; only their drivers, which never switch, become one inverter pair.
    """
    array = subcircuit(netlist, "serstep_array")
    segment = subcircuit(netlist, "serstep_array_segment")
    sources = [line for line in segment.splitlines() if line.startswith("xsrc ")]
    if len(sources) != 1 or _SOURCE_WIDTH not in sources[0]:
        raise PlantError(f"the segment has no single source line xsrc with {_SOURCE_WIDTH}")

    array_name = f"serstep_array_{suffix}"
    segment_name = f"serstep_array_segment_{suffix}"
    segment = re.sub(r"^(\.subckt\s+)serstep_array_segment(\s.*?)\s*$",
                     rf"\g<1>{segment_name}\g<2> scale=1", segment.splitlines()[0], flags=re.IGNORECASE) \
        + "\n" + "\n".join(segment.splitlines()[1:])
    segment = segment.replace(sources[0], sources[0].replace(_SOURCE_WIDTH, "w={4*n*scale}"))
    if _MID_WIRE not in segment:
        raise PlantError(f"the segment has no mid node wire {_MID_WIRE}")
    segment = segment.replace(_MID_WIRE, "{2e-15*merged+0.5e-15*n}")
    segment, count = re.subn(r" scale=1\n", " scale=1 merged=1\n", segment, count=1)
    if count != 1:
        raise PlantError("the segment copy has no scale parameter on its .subckt line")
    if not set(static) <= set(range(SEGMENTS)):
        raise PlantError(f"static segments {sorted(static)} are not all thermometer segments")

    merged = sorted(set(static) - set(errors))
    if len(merged) < 2:
        merged = []

    lines = []
    found = set()
    merged_nodes = None
    for line in array.splitlines():
        match = re.match(r"^(xseg(\d+)\s.*\s)serstep_array_segment(\s+n=16)\s*$", line)
        if line.lower().startswith(".subckt"):
            line = re.sub(r"serstep_array\b", array_name, line, count=1)
        elif match:
            index = int(match.group(2))
            found.add(index)
            if index in merged:
                if merged_nodes is None:
                    merged_nodes = match.group(1).split()[1:]
                    names = " ".join(f"t{k}" for k in merged)
                    lines.append(f"* {names} never switch in this run")
                    lines.append(f"xsegstatic {' '.join(merged_nodes)} {segment_name} "
                                 f"n={UNITS * len(merged)} scale=1 merged={len(merged)}")
                continue
            scale = (UNITS + errors.get(index, 0.0)) / UNITS
            line = f"{match.group(1)}{segment_name}{match.group(3)} scale={scale:.6f}"
        elif re.match(r"^xsegb\d", line):
            line = line.replace("serstep_array_segment", segment_name)
        lines.append(line)
    if found != set(range(SEGMENTS)):
        raise PlantError(f"the array has thermometer segments {sorted(found)}, not t0 to t{SEGMENTS - 1}")
    return "\n".join(lines) + "\n\n" + segment + "\n", array_name


def planted_core(core, array_name, suffix="planted"):
    """serstep_core_<suffix>: the analog top with the planted array in place of the array."""
    text, count = re.subn(r"(\s)serstep_array(\s*)$", rf"\g<1>{array_name}\g<2>", core, flags=re.MULTILINE)
    if count != 1:
        raise PlantError(f"the core instantiates serstep_array {count} times, not once")
    text, count = re.subn(r"^(\.subckt\s+)serstep_core\b", rf"\g<1>serstep_core_{suffix}", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise PlantError("no .subckt serstep_core line")
    return text, f"serstep_core_{suffix}"
