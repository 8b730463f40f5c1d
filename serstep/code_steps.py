"""Code edges of a recorded output, with settling time and glitch area at each of them."""

from dataclasses import dataclass

import numpy as np

from serstep.settling import SettleError, excursion_area, settle_time, settled_level


class CodeStepError(ValueError):
    pass


@dataclass
class Edge:
    time: float
    before: int
    after: int


@dataclass
class Step:
    edge: Edge
    start_level: float
    final_level: float
    settle: float
    area: float
    peak: float


def decode(columns, weights, threshold):
    """Code at every sample: the sum of the weights of the inputs above threshold."""
    if len(columns) != len(weights) or not columns:
        raise CodeStepError(f"{len(columns)} input columns against {len(weights)} weights")
    code = np.zeros(np.asarray(columns[0]).shape, dtype=int)
    for column, weight in zip(columns, weights):
        code += int(weight) * (np.asarray(column, dtype=float) > threshold)
    return code


def _crossings(time, column, threshold):
    above = column > threshold
    found = np.nonzero(above[1:] != above[:-1])[0]
    share = (threshold - column[found]) / (column[found + 1] - column[found])
    return time[found] + share * (time[found + 1] - time[found])


def code_edges(time, columns, weights, threshold, gap):
    """Every code change as an Edge at the mean threshold crossing of its inputs.

    Crossings closer than gap belong to one change. A change that returns to its old code
    inside gap fails, as does a record with no change.
    """
    time = np.asarray(time, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    code = decode(columns, weights, threshold)
    crossings = np.sort(np.concatenate([_crossings(time, column, threshold) for column in columns]))
    if crossings.size == 0:
        raise CodeStepError("the code never changes")

    groups = np.split(crossings, np.nonzero(np.diff(crossings) > gap)[0] + 1)
    edges = []
    for group in groups:
        before = code[max(np.searchsorted(time, group[0], side="left") - 1, 0)]
        after = code[min(np.searchsorted(time, group[-1], side="right"), time.size - 1)]
        if before == after:
            raise CodeStepError(f"inputs at {group[0]:g} s cross and return to code {before}")
        edges.append(Edge(float(group.mean()), int(before), int(after)))
    return edges


def _hold_ends(time, edges):
    return [edge.time for edge in edges[1:]] + [float(time[-1])]


def _level(time, value, stop, window, spread):
    try:
        return settled_level(time, value, stop - window, stop, spread)
    except SettleError as error:
        raise CodeStepError(f"hold ending at {stop:g} s: {error}") from error


def measure_steps(time, value, edges, window, spread_lsb, band_lsb=0.5, full_code=255):
    """LSB and a Step for every edge of a record.

    Each level is the mean over the last `window` of its hold, which must vary by no more than
    spread_lsb there. The LSB is the full scale over full_code, from the first holds at codes 0
    and full_code.
    Settling is from the edge until value stays within band_lsb of the final level; the area
    and peak are the departure outside the band between the levels before and after the edge,
    from the edge to the start of the final window.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not edges:
        raise CodeStepError("no code edge")
    if edges[0].time - window < time[0]:
        raise CodeStepError(f"the record starts less than {window:g} s before the first edge")
    ends = _hold_ends(time, edges)
    for edge, stop in zip(edges, ends):
        if stop - window <= edge.time:
            raise CodeStepError(f"the hold after {edge.time:g} s is not longer than the window")

    codes = [edges[0].before] + [edge.after for edge in edges]
    stops = [edges[0].time] + ends
    levels = [_level(time, value, stop, window, np.inf) for stop in stops]
    if 0 not in codes or full_code not in codes:
        raise CodeStepError(f"the record holds no code 0 or no code {full_code}")
    full_scale = levels[codes.index(full_code)] - levels[codes.index(0)]
    if not full_scale > 0:
        raise CodeStepError(f"full scale {full_scale:.4g} is not positive")
    lsb = full_scale / full_code
    for stop in stops:
        _level(time, value, stop, window, spread_lsb * lsb)

    steps = []
    for k, (edge, stop) in enumerate(zip(edges, ends)):
        start_level, final_level = levels[k], levels[k + 1]
        inside = (time >= time[time <= edge.time][-1]) & (time <= stop)
        try:
            settle = settle_time(time[inside], value[inside], edge.time, final_level, band_lsb * lsb)
        except SettleError as error:
            raise CodeStepError(f"edge at {edge.time:g} s: {error}") from error
        low, high = sorted((start_level, final_level))
        area = excursion_area(time, value, edge.time, stop - window, low, high)
        between = (time > edge.time) & (time < stop - window)
        samples = np.concatenate([value[between], np.interp([edge.time, stop - window], time, value)])
        peak = float(np.max(np.maximum(low - samples, 0.0) + np.maximum(samples - high, 0.0)))
        steps.append(Step(edge, start_level, final_level, settle, area, peak))
    return lsb, steps


def find_step(steps, before, after):
    found = [step for step in steps if (step.edge.before, step.edge.after) == (before, after)]
    if len(found) != 1:
        raise CodeStepError(f"{len(found)} steps from code {before} to {after}, not one")
    return found[0]
