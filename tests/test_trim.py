import math

import pytest

from serstep import trim


def linear(start, step):
    return lambda code: start + step * code


def test_known_code_from_low_reference():
    code, log = trim.search(linear(230.0, 1.1), 255.0)
    assert code == 23
    assert log[0][0] == 16
    assert len(log) <= 7


def test_lower_neighbour_when_nearer():
    code, _ = trim.search(linear(230.0, 1.1), 254.5)
    assert code == 22


def test_known_code_from_high_reference():
    code, log = trim.search(linear(248.6, 0.45), 255.0)
    assert code == 14
    assert log[0] == (16, pytest.approx(255.8))


def test_range_ends():
    assert trim.search(linear(255.0, 1.0), 255.0)[0] == 0
    assert trim.search(linear(224.0, 1.0), 255.0)[0] == 31


def test_target_outside_range_fails():
    with pytest.raises(trim.TrimError):
        trim.search(linear(256.0, 1.0), 255.0)
    with pytest.raises(trim.TrimError):
        trim.search(linear(200.0, 1.0), 255.0)


def test_non_finite_measurement_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: math.nan, 255.0)


def test_measures_each_code_once():
    calls = []

    def measure(code):
        calls.append(code)
        return 240.0 + code

    code, log = trim.search(measure, 255.0)
    assert code == 15
    assert len(calls) == len(set(calls)) == len(log)
