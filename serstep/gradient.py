"""Process gradients across the drawn array, and the bench copy of the array that measures them."""

import math
import re

from serstep import linearity, superposition
from serstep.planted import PlantError, subcircuit

SIZE = 16
THERMOMETER = [f"t{k}" for k in range(15)]
BINARY = {"b3": 8, "b2": 4, "b1": 2, "b0": 1}
UNITS = {**{name: SIZE for name in THERMOMETER}, **BINARY, "spare": 1}
BINARY_GROUP = list(BINARY) + ["spare"]
HEADER = "group,row,column"

ARRAY = "serstep_array_units"
SEGMENT = "serstep_array_units_segment"
SHIFT = "vshift"

# the hot spot falls off as (1 - d / D)^2, which is 1 % at its corner and 0 at the opposite one;
# a fall-off in d^2 alone would be separable and cancel in every latin square
DIAGONAL = 2 * math.sqrt(2)

CASES = {
    "saddle": lambda x, y: 0.5 * x * y,
    "hotspot": lambda x, y: (1 - math.hypot(x + 1, y + 1) / DIAGONAL) ** 2,
    "rows": lambda x, y: 0.5 * (y + 1),
    "diagonal": lambda x, y: 0.25 * (x + y + 2),
    "bowl": lambda x, y: 0.5 * (x * x + y * y),
}

# the saddle sums to zero along every row, so in the row-by-row placement it moves b0 alone
# (0.005 LSB in the linear model) and is not run
ROWWISE_CASES = ["hotspot", "rows", "diagonal", "bowl"]

# the largest row-by-row case is simulated too, and must follow the linear model, which checks the scale
ROWWISE_CHECK = "rows"


class PlacementError(ValueError):
    pass


def read_placement(text):
    """(row, column) to group, from the layout's table, with every rule of the drawn matrix checked."""
    lines = [line.strip() for line in text.splitlines()]
    while lines and not lines[-1]:
        lines.pop()
    if not lines or lines[0].replace(" ", "") != HEADER:
        raise PlacementError(f"the first line is not {HEADER!r}")

    placement = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != 3 or not all(re.fullmatch(r"\d{1,2}", field) for field in fields[1:]):
            raise PlacementError(f"line {number}: expected 'group,row,column', got {line!r}")
        group, row, column = fields[0], int(fields[1]), int(fields[2])
        if group not in UNITS:
            raise PlacementError(f"line {number}: unknown group {group!r}")
        if row >= SIZE or column >= SIZE:
            raise PlacementError(f"line {number}: row {row} column {column} is outside the matrix")
        if (row, column) in placement:
            raise PlacementError(f"line {number}: row {row} column {column} is placed twice")
        placement[(row, column)] = group
    check_placement(placement)
    return placement


def check_placement(placement):
    if len(placement) != SIZE * SIZE:
        raise PlacementError(f"{len(placement)} units, expected {SIZE * SIZE}")
    for group, units in UNITS.items():
        found = sum(1 for name in placement.values() if name == group)
        if found != units:
            raise PlacementError(f"{group} has {found} units, expected {units}")

    # the binary units share one group of the latin square
    square = {position: "binary" if group in BINARY_GROUP else group for position, group in placement.items()}
    for group in THERMOMETER + ["binary"]:
        cells = [position for position, name in square.items() if name == group]
        rows = sorted(row for row, _ in cells)
        columns = sorted(column for _, column in cells)
        if rows != list(range(SIZE)) or columns != list(range(SIZE)):
            raise PlacementError(f"group {group} does not have one unit in every row and every column")


def placement_text(placement):
    lines = [HEADER]
    for (row, column), group in sorted(placement.items()):
        lines.append(f"{group},{row},{column}")
    return "\n".join(lines) + "\n"


def rowwise():
    """Segment k in row k, the binary units in row 15 with b3 in the middle, b0 and the spare at the ends."""
    placement = {(row, column): f"t{row}" for row in range(15) for column in range(SIZE)}
    last = ["b0", "b1", "b2", "b2"] + ["b3"] * 8 + ["b2", "b2", "b1", "spare"]
    for column, group in enumerate(last):
        placement[(15, column)] = group
    return placement


def field_pct(case, row, column):
    """Change of the unit current at a unit in percent, in coordinates of -1 to 1 across the centres."""
    x = (column - 7.5) / 7.5
    y = (row - 7.5) / 7.5
    return CASES[case](x, y)


def case_field(case, sign=1):
    return lambda row, column: sign * field_pct(case, row, column)


def units_of(placement):
    """Group to its positions in a fixed order, which numbers the units of the copy."""
    units = {group: [] for group in UNITS}
    for position in sorted(placement):
        units[placement[position]].append(position)
    return units


def unit_fields(placement, field):
    """Unit name (group_index) to its current change in percent, for every unit that carries current."""
    return {f"{group}_{index}": field(row, column)
            for group, positions in units_of(placement).items() if group != "spare"
            for index, (row, column) in enumerate(positions)}


def model_levels(placement, field):
    """Levels of every code in unit currents, each unit 1 + its field, the spare carrying none."""
    totals = {group: 0.0 for group in UNITS}
    for (row, column), group in placement.items():
        totals[group] += 1 + field(row, column) / 100
    levels = []
    for code in range(linearity.CODES):
        level = sum(totals[name] for name in THERMOMETER[:code >> 4])
        level += sum(totals[f"b{bit}"] for bit in range(4) if code >> bit & 1)
        levels.append(level)
    return levels


def inl_magnitude(levels):
    _, inl = linearity.dnl_inl(levels)
    return abs(linearity.peak(inl))


def model_inl(placement, case):
    return inl_magnitude(model_levels(placement, case_field(case)))


def worst(figures):
    """The largest magnitude of a name to value mapping, with its name."""
    if not figures:
        raise ValueError("no figures")
    name = max(figures, key=lambda key: abs(figures[key]))
    return name, abs(figures[name])


# unit copy of the array

def _unit_device(source, name, drain, gate):
    words = source.split("$", 1)[0].split()
    if words[:5] != ["xsrc", "src", "vbp", "vdd", "vdd"]:
        raise PlantError(f"the source line does not read 'xsrc src vbp vdd vdd ...': {source!r}")
    sizes = " ".join(words[5:])
    sizes = re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\bn\b", "1", match.group(0)), sizes)
    return f"x{name} {drain} {gate} vdd vdd {sizes}"


def units_array(netlist):
    """serstep_array_units: the array with the source of every unit a device of its own.

    Each unit's gate is fed by its own source vgate_<group>_<index> from vbp_shift, which
    sits one source (vshift) below VBP. A positive value on any of them lowers the gate and
    raises the current. The spare unit is left to the schematic's own dummy line.
    """
    array = subcircuit(netlist, "serstep_array").splitlines()
    segment = subcircuit(netlist, "serstep_array_segment").splitlines()

    header = segment[0].split()
    if header[:9] != [".subckt", "serstep_array_segment", "vdd", "vss", "vbp", "vbc", "sel", "iop", "ion"]:
        raise PlantError(f"unexpected segment ports: {segment[0]!r}")
    sources = [line for line in segment if line.split()[:1] == ["xsrc"]]
    if len(sources) != 1:
        raise PlantError(f"the segment has {len(sources)} lines xsrc, expected one")
    copy = [" ".join(header[:9] + ["src"] + header[9:]).replace("serstep_array_segment", SEGMENT)]
    copy += [line for line in segment[1:] if line not in sources]

    lines = []
    found = {}
    for line in array:
        words = line.split()
        if words[:1] == [".subckt"]:
            if words[1] != "serstep_array":
                raise PlantError(f"unexpected array line {line!r}")
            lines.append(" ".join([".subckt", ARRAY] + words[2:]))
        elif words[:1] and re.fullmatch(r"xseg(\d+|b\d)", words[0]):
            match = re.fullmatch(r"n=(\d+)", words[9]) if len(words) >= 10 else None
            if not match or words[8] != "serstep_array_segment" or not all("=" in word for word in words[10:]):
                raise PlantError(f"unexpected segment instance {line!r}")
            group = words[5]
            if group in found:
                raise PlantError(f"segment {group} is instantiated twice")
            found[group] = int(match.group(1))
            lines.append(" ".join(words[:8] + [f"src_{group}", SEGMENT] + words[9:]))
        elif words[:1] == [".ends"]:
            lines.append("")
            lines.append("* unit sources")
            lines.append(f"{SHIFT} vbp vbp_shift dc 0")
            for group, units in UNITS.items():
                if group == "spare":
                    continue
                drain = f"src_{group}"
                for index in range(units):
                    name = f"{group}_{index}"
                    lines.append(_unit_device(sources[0], f"unit_{name}", drain, f"gate_{name}"))
                    lines.append(f"vgate_{name} vbp_shift gate_{name} dc 0")
            lines.append(line)
        else:
            lines.append(line)
    expected = {group: units for group, units in UNITS.items() if group != "spare"}
    if found != expected:
        raise PlantError(f"the array has segments {found}, expected {expected}")
    return "\n".join(lines) + "\n\n" + "\n".join(copy) + "\n"


def unit_source(name):
    return f"v.xarray.vgate_{name}"


def bench_circuit(sweep_deck):
    """The circuit of the DAC sweep deck and its option line, with the unit copy in place of the array."""
    lines = sweep_deck.splitlines()
    try:
        control = lines.index(".control")
    except ValueError:
        raise PlantError("the sweep deck has no .control line")
    circuit = []
    for line in lines[1:control]:
        if line.startswith(".include "):
            continue
        words = line.split()
        if words[:1] == ["xarray"]:
            if words[-1] != "serstep_array":
                raise PlantError(f"unexpected array instance {line!r}")
            line = " ".join(words[:-1] + [ARRAY])
        circuit.append(line)
    if not any(line.startswith("xarray ") for line in circuit):
        raise PlantError("the sweep deck has no xarray line")
    options = [line for line in lines[control:] if line.startswith("option ")]
    if len(options) != 1 or "noopiter" not in options[0]:
        raise PlantError("the sweep deck has no single option line with noopiter")
    return "\n".join(circuit).strip("\n"), options[0]


def deck(title, includes, circuit, options, analysis):
    lines = [title] + [f".include {path}" for path in includes] + ["", circuit, "", ".control",
                                                                    "set num_threads=1", options]
    return "\n".join(lines + analysis + ["quit", ".endc", ".end"]) + "\n"


def scale_analysis(step_mv):
    """Full scale at no shift and at a common shift of either sign, echoed in uA."""
    lines = ["save i(vmeasp)", "alter vcode dc = 255"]
    for name, shift in (("fs_nominal", 0.0), ("fs_up", step_mv), ("fs_down", -step_mv)):
        lines += [f"alter v.xarray.{SHIFT} dc = {shift / 1000:.6g}", "op",
                  "let fs = 1e6 * i(vmeasp)", f'echo "{name}_ua = $&fs"']
    return lines


def sweep_analysis(runs):
    """For each (name, unit name to shift in mV), the codes that serstep.superposition rebuilds
    the curve from, written to name_points.dat."""
    codes = " ".join(str(code) for code in superposition.solved_codes(4, 15))
    lines = ["save v(outp) i(vmeasp)", "set appendwrite", "set wr_singlescale"]
    for name, shifts in runs:
        lines.append(f"* {name}")
        for unit, shift in sorted(shifts.items()):
            lines.append(f"alter {unit_source(unit)} dc = {shift / 1000:.6e}")
        lines += [f"foreach code {codes}", "  alter vcode dc = $code", "  op", "  let code = $code",
                  "  let iout = i(vmeasp)", f"  wrdata {name}_points.dat code v(outp) iout", "end"]
    return lines
