"""DAC transfer curve rebuilt from operating points at the segment boundaries.

The array is solved only at code 0, at each binary weight alone, at every multiple of the
thermometer step and at full scale. Every other code's current is the thermometer level below
it plus the steps of its binary bits, each measured alone from code 0, and its output voltage is
read off the load's own current-voltage points. The array's output resistance moves a segment's
current by only a few picoamperes over the output range, so the sum stands for the solved code.
"""

import math


class PointError(ValueError):
    pass


def solved_codes(binary_bits, thermo_segments):
    """Codes to solve, in order: 0, the binary weights, the thermometer multiples, full scale."""
    if binary_bits < 1 or thermo_segments < 1:
        raise PointError(f"{binary_bits} binary bits and {thermo_segments} thermometer segments")
    step = 1 << binary_bits
    codes = {0, (thermo_segments + 1) * step - 1}
    codes.update(1 << bit for bit in range(binary_bits))
    codes.update(k * step for k in range(1, thermo_segments + 1))
    return sorted(codes)


def read_points(path, binary_bits, thermo_segments):
    """Voltage and current of every solved code from the deck's table.

    Each line holds the scale that ngspice's wrdata puts first (a value of no use here),
    the code, the output voltage and the array current, for exactly the codes of
    solved_codes, in order.
    """
    expected = solved_codes(binary_bits, thermo_segments)
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise PointError(f"{path}: {error}") from error
    if len(lines) != len(expected):
        raise PointError(f"{path}: {len(lines)} points, expected {len(expected)}")
    points = {}
    for number, (line, code) in enumerate(zip(lines, expected), start=1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PointError(f"{path}:{number}: not a row of numbers: {line!r}")
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise PointError(f"{path}:{number}: expected four finite numbers, found {line!r}")
        if values[1] != code:
            raise PointError(f"{path}:{number}: code {values[1]:g} where {code} was expected")
        points[code] = (values[2], values[3])
    return points


def currents(points, binary_bits, thermo_segments):
    """Array current of every code, thermometer level plus the binary steps of its bits."""
    step = 1 << binary_bits
    zero = points[0][1]
    binary = [points[1 << bit][1] - zero for bit in range(binary_bits)]
    curve = []
    for code in range((thermo_segments + 1) * step):
        base = code // step * step
        level = points[base][1]
        level += sum(binary[bit] for bit in range(binary_bits) if code >> bit & 1)
        curve.append(level)
    return curve


def load_voltages(points, curve, margin):
    """Output voltage at each current of curve, on the load's current-voltage points.

    Quadratic through the three solved points nearest in current, which follows the
    resistor's voltage coefficient. A current more than margin outside the solved
    range is an error.
    """
    table = sorted((current, voltage) for voltage, current in points.values())
    if len(table) < 3 or not table[-1][0] > table[0][0]:
        raise PointError("the solved currents span no range")
    if any(b[0] <= a[0] for a, b in zip(table, table[1:])):
        raise PointError("two solved codes carry the same current")
    low, high = table[0][0] - margin, table[-1][0] + margin
    voltages = []
    for current in curve:
        if not low <= current <= high:
            raise PointError(f"current {current:g} lies outside the solved {low:g} to {high:g}")
        nearest = sorted(range(len(table)), key=lambda k: abs(table[k][0] - current))[:3]
        value = 0.0
        for j in nearest:
            term = table[j][1]
            for k in nearest:
                if k != j:
                    term *= (current - table[k][0]) / (table[j][0] - table[k][0])
            value += term
        voltages.append(value)
    return voltages


# the superposed full scale may depart from the solved one by this share of the mean step
DEPARTURE_LIMIT_LSB = 0.05


def rebuild(points, binary_bits, thermo_segments):
    """(voltages, currents) of every code, and the full-scale current's departure from its sum.

    The departure is the solved full-scale current less the superposed one, in the
    mean step, which shows how well superposition holds on the circuit of the run.
    Beyond DEPARTURE_LIMIT_LSB the rebuilt curve does not stand for a sweep, which
    is an error.
    """
    curve = currents(points, binary_bits, thermo_segments)
    full = len(curve) - 1
    step = (curve[-1] - curve[0]) / full
    if not step > 0:
        raise PointError("full scale does not exceed zero scale")
    departure = (points[full][1] - curve[-1]) / step
    if not abs(departure) <= DEPARTURE_LIMIT_LSB:
        raise PointError(f"superposed full scale departs by {departure:g} LSB from the solved one")
    return load_voltages(points, curve, DEPARTURE_LIMIT_LSB * step), curve, departure
