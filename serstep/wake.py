import numpy as np

from serstep import edges, settling

CODES = 255


def single_edge(time, value, rising=True):
    """Time of the one crossing of the signal's mid level in the given direction."""
    value = np.asarray(value, dtype=float)
    if value.max() <= value.min():
        raise settling.SettleError("control never moves")
    level = 0.5 * (value.max() + value.min())
    sign = 1.0 if rising else -1.0
    found = edges.rising_edges(time, sign * value, sign * level)
    direction = "rising" if rising else "falling"
    if found.size != 1:
        raise settling.SettleError(f"expected one {direction} edge, found {found.size}")
    return float(found[0])


def full_scale_settling(time, value, edge, stop, zero, window, spread=0.05, band=0.5, codes=CODES):
    """Time after edge to within band LSB of the level over the window ending at stop.

    The LSB is the settled level above the code 0 level, over the full-scale code (codes),
    and the window fails where the level still moves by more than spread LSB.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not edge < stop - window:
        raise settling.SettleError(f"window of {window:g} s does not fit between {edge:g} and {stop:g} s")

    rough = (settling.level_at(time, value, stop) - zero) / codes
    if rough <= 0:
        raise settling.SettleError(f"full scale of {rough * codes:.4g} V above code 0")
    final = settling.settled_level(time, value, stop - window, stop, spread * rough)
    lsb = (final - zero) / codes

    keep = time <= stop
    return settling.settle_time(time[keep], value[keep], edge, final, band * lsb), final, lsb


def wake_and_trim(time, output, enable, trim, zero, window, guard, codes=CODES):
    """Wake-up from the enable's rising edge, then a trim step down (trim falls) and back up."""
    wake = single_edge(time, enable, rising=True)
    down = single_edge(time, trim, rising=False)
    up = single_edge(time, trim, rising=True)
    if not wake < down < up:
        raise settling.SettleError(f"edges out of order: enable {wake:g}, trim down {down:g}, trim up {up:g} s")

    wake_s, full, lsb = full_scale_settling(time, output, wake, down - guard, zero, window, codes=codes)
    down_s, lowered, _ = full_scale_settling(time, output, down, up - guard, zero, window, codes=codes)
    up_s, restored, _ = full_scale_settling(time, output, up, float(time[-1]), zero, window, codes=codes)
    return {
        "wake_s": wake_s,
        "down_s": down_s,
        "up_s": up_s,
        "full_v": full,
        "lowered_v": lowered,
        "restored_v": restored,
        "lsb_v": lsb,
    }
