import math

from serstep.settling import SettleError, level_at


def code_return_ns(fall_ns, width_ns, clock_ns, sync_edges=2):
    """Time at which the idle state loads the user code after rst_n is held low for width_ns.

    The synchroniser releases the logic on the sync_edges-th clock edge after rst_n rises, and
    the idle state loads the code on the edge after that. Clock edges fall on multiples of clock_ns.
    """
    if width_ns <= 0 or clock_ns <= 0:
        raise SettleError("reset width and clock period must be positive")
    rise = fall_ns + width_ns
    periods = rise / clock_ns
    if abs(periods - round(periods)) < 1e-6:
        raise SettleError(f"rst_n rises on a clock edge at {rise:g} ns, where the synchroniser may go either way")
    return (math.floor(periods) + sync_edges + 1) * clock_ns


def errors_lsb(time, value, final, lsb, times):
    """Magnitude of value's error against final at each of times, in LSB."""
    if not lsb > 0:
        raise SettleError(f"LSB of {lsb:g} is not positive")
    return [abs(level_at(time, value, when) - final) / lsb for when in times]
