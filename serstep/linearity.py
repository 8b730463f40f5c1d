"""DNL and INL of a swept DAC curve, endpoint fit with the mean step as LSB."""

import math

CODES = 256


class CurveError(ValueError):
    pass


def read_curve(path, column=1, codes=CODES):
    """Levels from a whitespace table whose first column is the code.

    A header line of names is allowed before the data. Every code from 0 to codes - 1
    must appear once, in order, with a finite value.
    """
    levels = []
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1 and not levels:
                continue
            raise CurveError(f"{path}:{number}: not a row of numbers: {line!r}")
        if len(values) <= column:
            raise CurveError(f"{path}:{number}: expected at least {column + 1} columns")
        code = values[0]
        if code != len(levels):
            raise CurveError(f"{path}:{number}: code {code:g} where {len(levels)} was expected")
        levels.append(values[column])
    return check_levels(levels, codes)


def check_levels(levels, codes=CODES):
    levels = [float(value) for value in levels]
    if len(levels) != codes:
        raise CurveError(f"{len(levels)} levels, expected {codes}")
    if not all(math.isfinite(value) for value in levels):
        raise CurveError("a level is not finite")
    if not levels[-1] > levels[0]:
        raise CurveError("full scale does not exceed zero scale")
    return levels


def dnl_inl(levels, codes=CODES):
    """DNL (codes 1 to codes - 1) and INL (codes 0 to codes - 1) in mean-step LSB."""
    levels = check_levels(levels, codes)
    lsb = (levels[-1] - levels[0]) / (codes - 1)
    dnl = [(levels[k] - levels[k - 1]) / lsb - 1 for k in range(1, codes)]
    inl = [(levels[k] - levels[0]) / lsb - k for k in range(codes)]
    return dnl, inl


def peak(values):
    """The entry of largest magnitude, with its sign."""
    worst = 0.0
    for value in values:
        if abs(value) > abs(worst):
            worst = value
    return worst


def segment_currents(levels):
    """Per-unit current of each segment from the swept curve.

    Binary bit j is level[2**j] - level[0]; thermometer segment k is
    level[16 (k + 1)] - level[16 k]. Returns (name, units, current) tuples.
    """
    levels = check_levels(levels)
    segments = []
    for bit in range(4):
        segments.append((f"b{bit}", 2 ** bit, levels[2 ** bit] - levels[0]))
    for k in range(15):
        segments.append((f"t{k}", 16, levels[16 * (k + 1)] - levels[16 * k]))
    return segments


def unit_spread_pct(levels):
    """Largest deviation of a segment's per-unit current from the mean unit, in percent."""
    levels = check_levels(levels)
    unit = (levels[-1] - levels[0]) / (CODES - 1)
    deviations = [100.0 * (current / units / unit - 1) for _, units, current in segment_currents(levels)]
    return peak(deviations)
