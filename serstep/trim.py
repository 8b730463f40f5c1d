"""Full-scale trim: successive-approximation search of the 5-bit reference code."""

BITS = 5
RESET_CODE = 16


class TrimError(RuntimeError):
    pass


def search(measure, target, bits=BITS):
    """Code whose full scale lies nearest the target, for a full scale that rises with the code.

    measure(code) returns the full scale at that code. The search sets one bit a
    step from the MSB, keeping it while the full scale stays at or below the
    target, then compares the result with the next code up. Returns the code
    and a log of (code, full scale) pairs in the order they were measured.
    """
    top = (1 << bits) - 1
    log = []
    cache = {}

    def read(code):
        if code not in cache:
            value = float(measure(code))
            if value != value or value in (float("inf"), float("-inf")):
                raise TrimError(f"full scale at code {code} is not finite")
            cache[code] = value
            log.append((code, value))
        return cache[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if read(trial) <= target:
            code = trial

    if code == 0 and read(0) > target:
        raise TrimError(f"target {target:g} lies below the range, {read(0):g} at code 0")
    if code == top and read(top) < target:
        raise TrimError(f"target {target:g} lies above the range, {read(top):g} at code {top}")
    if code < top and abs(read(code + 1) - target) < abs(read(code) - target):
        code += 1
    return code, log
