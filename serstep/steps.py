"""Self-test steps against DC-measured steps."""

import math


class StepError(ValueError):
    pass


def _finite_list(values, name):
    values = [float(value) for value in values]
    if not values:
        raise StepError(f"no {name}")
    if not all(math.isfinite(value) for value in values):
        raise StepError(f"a {name} value is not finite")
    return values


def normalised(steps, name="step"):
    """Each step over the mean step."""
    steps = _finite_list(steps, name)
    mean = sum(steps) / len(steps)
    if not mean > 0:
        raise StepError(f"mean {name} is not positive")
    return [step / mean for step in steps]


def step_errors(dc_steps, selftest_steps):
    """Self-test minus DC step, each over its own mean, in LSB of the mean step."""
    dc = normalised(dc_steps, "DC step")
    selftest = normalised(selftest_steps, "self-test step")
    if len(dc) != len(selftest):
        raise StepError(f"{len(selftest)} self-test steps against {len(dc)} DC steps")
    return [measured - reference for measured, reference in zip(selftest, dc)]


def net_counts(results, baseline):
    """Self-test results less the zero-step baseline."""
    results = _finite_list(results, "result")
    baseline = float(baseline)
    if not math.isfinite(baseline):
        raise StepError("baseline is not finite")
    return [result - baseline for result in results]
