import warnings

import numpy as np


class SettleError(ValueError):
    pass


def load_columns(path, count):
    """Time and `count` value columns of an ngspice wrdata file (time, value pairs)."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SettleError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise SettleError(f"{path}: expected {count} time and value pairs, found {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise SettleError(f"{path}: non-finite sample")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise SettleError(f"{path}: time does not increase")
    for k in range(1, count):
        if not np.array_equal(data[:, 2 * k], time):
            raise SettleError(f"{path}: column pair {k} has another time axis")
    return time, [data[:, 2 * k + 1] for k in range(count)]


def _window(time, start, stop):
    time = np.asarray(time, dtype=float)
    if not start < stop:
        raise SettleError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise SettleError(f"window {start:g} to {stop:g} s lies outside the record")


def level_at(time, value, when):
    time = np.asarray(time, dtype=float)
    if when < time[0] or when > time[-1]:
        raise SettleError(f"{when:g} s lies outside the record")
    return float(np.interp(when, time, value))


def settled_level(time, value, start, stop, spread):
    """Mean over [start, stop]; fails where the level still moves by more than spread there."""
    _window(time, start, stop)
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise SettleError(f"fewer than two samples from {start:g} to {stop:g} s")
    span = value[inside].max() - value[inside].min()
    if span > spread:
        raise SettleError(f"level moves by {span:.4g} from {start:g} to {stop:g} s, more than {spread:.4g}")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settle_time(time, value, edge, final, band):
    """Time after edge from which value stays within final +- band, interpolated at the last exit."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if band <= 0:
        raise SettleError("band must be positive")
    if edge < time[0] or edge >= time[-1]:
        raise SettleError(f"edge at {edge:g} s lies outside the record")
    error = np.abs(value - final)
    if error[-1] > band:
        raise SettleError(f"never within {band:.4g} of {final:.6g} by the end of the record")
    after = np.nonzero(time > edge)[0]
    outside = after[error[after] > band]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    # crossing back into the band between samples k and k + 1
    share = (error[k] - band) / (error[k] - error[k + 1])
    return float(time[k] + share * (time[k + 1] - time[k]) - edge)


def excursion_area(time, value, start, stop, low, high):
    """Area of value outside [low, high] over [start, stop], in value times seconds."""
    _window(time, start, stop)
    if low > high:
        raise SettleError("low bound above high bound")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(grid, time, value)

    # refine at the bound crossings so that the clipped curve is integrated exactly
    points_t = [grid[0]]
    points_v = [level[0]]
    for k in range(grid.size - 1):
        t0, t1, v0, v1 = grid[k], grid[k + 1], level[k], level[k + 1]
        for bound in (low, high):
            if (v0 - bound) * (v1 - bound) < 0:
                points_t.append(t0 + (bound - v0) / (v1 - v0) * (t1 - t0))
                points_v.append(bound)
        points_t.append(t1)
        points_v.append(v1)
    points_t = np.asarray(points_t)
    points_v = np.asarray(points_v)
    order = np.argsort(points_t, kind="stable")
    points_t, points_v = points_t[order], points_v[order]
    departure = np.maximum(low - points_v, 0.0) + np.maximum(points_v - high, 0.0)
    return float(np.trapezoid(departure, points_t))
