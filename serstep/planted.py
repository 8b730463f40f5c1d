"""Bench copy of the array with known thermometer segment errors."""

import math
import re
from dataclasses import dataclass

from serstep import fingers
from serstep.spice import number as spice_number


@dataclass(frozen=True)
class Version:
    array: str
    segment: str
    core: str
    segments: int
    units: int
    unit_width: str


EIGHT_BIT = Version("serstep_array", "serstep_array_segment", "serstep_core", 15, 16, "4")
TEN_BIT = Version("serstep10_array", "serstep10_array_segment", "serstep10_core", 31, 32, "2.5")

SEGMENTS = EIGHT_BIT.segments
UNITS = EIGHT_BIT.units

_LINE = re.compile(r"^t(\d+)\s+([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)$")
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
_SOURCE_MODEL = "sky130_fd_pr__pfet_01v8"


class PlantError(ValueError):
    pass


def read_pattern(text, version=EIGHT_BIT):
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
        if segment >= version.segments:
            raise PlantError(f"line {number}: segment t{segment} does not exist")
        if segment in errors:
            raise PlantError(f"line {number}: t{segment} is given twice")
        if not math.isfinite(error) or abs(error) >= version.units:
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


def planted_array(netlist, errors, suffix="planted", static=(), version=EIGHT_BIT):
    """<array>_<suffix>: the array with each listed segment's unit source width scaled.

    A segment of 16 units with an error of e LSB gets a source (16 + e) / 16 wide, so its
    current moves by about e units. The DC bench measures the real step on the same copy.

    Unplanted segments in static, whose control a run never changes, become one segment of
    their summed devices. They sit at the same node voltages, so the merge is exact in the
    nominal bench. Only their drivers differ, and those never switch.

    The array can be the schematic, whose segments are instances of serstep_array_segment,
    or the flat extracted netlist with its parallel fingers merged.
    """
    if not set(static) <= set(range(version.segments)):
        raise PlantError(f"static segments {sorted(static)} are not all thermometer segments")
    if not set(errors) <= set(range(version.segments)):
        raise PlantError(f"planted segments {sorted(errors)} are not all thermometer segments")
    merged = sorted(set(static) - set(errors))
    if len(merged) < 2:
        merged = []

    array = subcircuit(netlist, version.array)
    array_name = f"{version.array}_{suffix}"
    if re.search(rf"\s{version.segment}\b", array, re.IGNORECASE):
        text = _schematic_copy(netlist, array, errors, suffix, merged, array_name, version)
    elif version == EIGHT_BIT:
        text = _extracted_copy(array, errors, merged, array_name)
    else:
        raise PlantError(f"{version.array} has no {version.segment} instances")
    return text, array_name


def _schematic_copy(netlist, array, errors, suffix, merged, array_name, version):
    segment = subcircuit(netlist, version.segment)
    width = f"w={{{version.unit_width}*n}}"
    sources = [line for line in segment.splitlines() if line.startswith("xsrc ")]
    if len(sources) != 1 or width not in sources[0]:
        raise PlantError(f"the segment has no single source line xsrc with {width}")

    segment_name = f"{version.segment}_{suffix}"
    header, *body = segment.splitlines()
    header, count = re.subn(rf"^(\.subckt\s+){version.segment}(\s.*?)\s*$",
                            rf"\g<1>{segment_name}\g<2> scale=1", header, flags=re.IGNORECASE)
    if count != 1:
        raise PlantError(f"unexpected segment line {header!r}")
    segment = "\n".join([header] + body)
    segment = segment.replace(sources[0], sources[0].replace(width, f"w={{{version.unit_width}*n*scale}}"))

    units = version.units
    lines = []
    found = set()
    static_written = False
    for line in array.splitlines():
        match = re.match(rf"^(xseg(\d+)\s.*\s){version.segment}(\s+n={units}((?:\s+\w+=\S+)*))\s*$", line)
        if line.lower().startswith(".subckt"):
            line = re.sub(rf"{version.array}\b", array_name, line, count=1)
        elif match:
            index = int(match.group(2))
            found.add(index)
            if index in merged:
                if not static_written:
                    nodes = " ".join(match.group(1).split()[1:])
                    lines.append(f"* {' '.join(f't{k}' for k in merged)} never switch in this run")
                    lines.append(f"xsegstatic {nodes} {segment_name} n={units * len(merged)}{match.group(4)} scale=1")
                    static_written = True
                continue
            scale = (units + errors.get(index, 0.0)) / units
            line = f"{match.group(1)}{segment_name}{match.group(3)} scale={scale:.6f}"
        elif re.match(r"^xsegb\d", line):
            line = line.replace(version.segment, segment_name)
        lines.append(line)
    if found != set(range(version.segments)):
        raise PlantError(f"the array has thermometer segments {sorted(found)}, "
                         f"not t0 to t{version.segments - 1}")
    return "\n".join(lines) + "\n\n" + segment + "\n"


def _extracted_copy(array, errors, merged, array_name):
    header, *body, end = _joined(array.splitlines())
    header = re.sub(r"^(\.subckt\s+)serstep_array\b", rf"\g<1>{array_name}", header, flags=re.IGNORECASE)
    end = f".ends {array_name}" if len(end.split()) > 1 else end

    sources = {k: [] for k in range(SEGMENTS)}
    for number, line in enumerate(body):
        index = _unit_source(line)
        if index is not None:
            sources[index].append(number)
    missing = [f"t{k}" for k, found in sources.items() if not found]
    if missing:
        raise PlantError(f"the extracted array has no unit source line for {', '.join(missing)}")
    for index, error in sorted(errors.items()):
        if len(sources[index]) != 1:
            raise PlantError(f"segment t{index} has {len(sources[index])} unit source lines, not one")
        number = sources[index][0]
        body[number] = _scaled_width(body[number], (UNITS + error) / UNITS)

    if merged:
        names = " ".join(f"t{k}" for k in merged)
        body = [f"* {names} never switch in this run"] + _join_segments(body, merged)
    return "\n".join([header] + body + [end]) + "\n"


def _joined(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def _unit_source(line):
    # thermometer index k of 'x<name> xseg<k>_src vbp vdd vdd sky130_fd_pr__pfet_01v8 ...', either way round
    tokens = line.split()
    if len(tokens) < 6 or tokens[0][0] not in "xX" or tokens[5] != _SOURCE_MODEL or tokens[2] != "vbp":
        return None
    ends = {tokens[1], tokens[3]}
    if "vdd" not in ends or len(ends) != 2:
        return None
    match = re.fullmatch(r"xseg(\d+)_src", (ends - {"vdd"}).pop())
    if not match or int(match.group(1)) >= SEGMENTS:
        return None
    return int(match.group(1))


def _scaled_width(line, scale):
    tokens = line.split()
    widths = [number for number, token in enumerate(tokens) if token.lower().startswith("w=")]
    if len(widths) != 1:
        raise PlantError(f"no single w on the source line {line!r}")
    width = _number(tokens[widths[0]][2:], line)
    tokens[widths[0]] = f"w={width * scale:.8g}"
    return " ".join(tokens)


def _join_segments(body, merged):
    """Element lines with the later segments' nodes renamed to the first's, parallel MOS lines merged."""
    first, later = merged[0], set(merged[1:])

    def renamed(node):
        match = re.fullmatch(r"xseg(\d+)_(\S+)", node)
        if match and int(match.group(1)) in later:
            return f"xseg{first}_{match.group(2)}"
        match = re.fullmatch(r"t(\d+)", node)
        if match and int(match.group(1)) in later:
            return f"t{first}"
        return node

    output = []
    groups = {}
    for line in body:
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.":
            output.append(line)
            continue
        tokens = tokens[:1] + [token if "=" in token else renamed(token) for token in tokens[1:]]
        line = " ".join(tokens)
        if tokens[0][0] in "xX" and len(tokens) >= 6 and "fet" in tokens[5].lower():
            try:
                device = fingers.parse_mos(tokens, line)
            except fingers.FingerError as error:
                raise PlantError(f"can't merge a MOS line: {error}") from None
            key = fingers.group_key(device)
            if key not in groups:
                groups[key] = []
                output.append(key)
            groups[key].append((line, device))
        else:
            output.append(line)
    return [_merged_line(groups[item]) if isinstance(item, tuple) else item for item in output]


def _merged_line(members):
    # a device with nothing parallel to it keeps its own line
    if len(members) == 1:
        return members[0][0]
    return fingers.mos_line(fingers.merge([device for _, device in members]))


def _number(text, where):
    try:
        return spice_number(text)
    except ValueError:
        raise PlantError(f"'{text}' is not a number in {where!r}") from None


def planted_core(core, array_name, suffix="planted", version=EIGHT_BIT):
    """<core>_<suffix>: the analog top with the planted array in place of the array."""
    text, count = re.subn(rf"(\s){version.array}(\s*)$", rf"\g<1>{array_name}\g<2>", core, flags=re.MULTILINE)
    if count != 1:
        raise PlantError(f"the core instantiates {version.array} {count} times, not once")
    text, count = re.subn(rf"^(\.subckt\s+){version.core}\b", rf"\g<1>{version.core}_{suffix}", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise PlantError(f"no .subckt {version.core} line")
    return text, f"{version.core}_{suffix}"
