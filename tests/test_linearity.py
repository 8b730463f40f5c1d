import math
import os

import pytest

from serstep import linearity

CASES = os.path.join(os.path.dirname(__file__), "cases")


def planted(steps, scale=1.0, offset=0.0):
    levels = [offset]
    for code in range(1, 256):
        levels.append(levels[-1] + scale * (1 + steps.get(code, 0.0)))
    return levels


def test_planted_dnl_and_inl():
    dnl, inl = linearity.dnl_inl(planted({100: 0.6, 200: -0.4, 50: -0.2}))
    assert dnl[99] == pytest.approx(0.6, abs=1e-9)
    assert dnl[199] == pytest.approx(-0.4, abs=1e-9)
    assert linearity.peak(dnl) == pytest.approx(0.6, abs=1e-9)
    assert linearity.peak(inl) == pytest.approx(0.4, abs=1e-9)


def test_planted_dnl_swapped_order():
    dnl, inl = linearity.dnl_inl(planted({100: -0.4, 200: 0.6, 50: -0.2}))
    assert linearity.peak(dnl) == pytest.approx(0.6, abs=1e-9)
    assert linearity.peak(inl) == pytest.approx(-0.6, abs=1e-9)


def test_negative_peak_wins_in_both_orders():
    assert linearity.peak([0.4, -0.6]) == -0.6
    assert linearity.peak([-0.6, 0.4]) == -0.6
    assert linearity.peak([0.6, -0.4]) == 0.6
    assert linearity.peak([-0.4, 0.6]) == 0.6


def test_gain_and_offset_removed():
    plain = linearity.dnl_inl(planted({100: 0.6, 200: -0.4, 50: -0.2}))
    scaled = linearity.dnl_inl(planted({100: 0.6, 200: -0.4, 50: -0.2}, scale=2.5e-3, offset=0.3))
    for first, second in zip(plain[0] + plain[1], scaled[0] + scaled[1]):
        assert second == pytest.approx(first, abs=1e-9)


def test_non_monotonic_step():
    dnl, inl = linearity.dnl_inl(planted({128: -1.5, 64: 0.75, 192: 0.75}))
    assert dnl[127] == pytest.approx(-1.5, abs=1e-9)
    assert linearity.peak(dnl) == pytest.approx(-1.5, abs=1e-9)
    assert linearity.peak(inl) == pytest.approx(0.75, abs=1e-9)


def test_unit_spread_picks_worst_segment_in_both_orders():
    levels = planted({16 * 5 + 1: 0.16})
    assert linearity.unit_spread_pct(levels) == pytest.approx(100 * (1.01 / (1 + 0.16 / 255) - 1), abs=1e-9)
    both = planted({1: -0.02, 16 * 5 + 1: 0.16})
    unit = 1 + 0.14 / 255
    assert linearity.unit_spread_pct(both) == pytest.approx(100 * (0.98 / unit - 1), abs=1e-9)
    reversed_signs = planted({1: 0.02, 16 * 5 + 1: -0.16})
    unit = 1 - 0.14 / 255
    assert linearity.unit_spread_pct(reversed_signs) == pytest.approx(100 * (1.02 / unit - 1), abs=1e-9)


def test_case_file_gives_planted_figures():
    voltages = linearity.read_curve(os.path.join(CASES, "linearity_planted.dat"), column=1)
    currents = linearity.read_curve(os.path.join(CASES, "linearity_planted.dat"), column=2)
    for levels in (voltages, currents):
        dnl, inl = linearity.dnl_inl(levels)
        assert linearity.peak(dnl) == pytest.approx(0.6, abs=1e-6)
        assert linearity.peak(inl) == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("name", [
    "linearity_short.dat",
    "linearity_garbled.dat",
    "linearity_nan.dat",
    "linearity_skipped_code.dat",
])
def test_bad_case_files_fail(name):
    with pytest.raises(linearity.CurveError):
        linearity.read_curve(os.path.join(CASES, name), column=1)


def test_missing_file_fails():
    with pytest.raises(OSError):
        linearity.read_curve(os.path.join(CASES, "linearity_absent.dat"))


def test_flat_or_inverted_curve_fails():
    with pytest.raises(linearity.CurveError):
        linearity.dnl_inl([0.0] * 256)
    with pytest.raises(linearity.CurveError):
        linearity.dnl_inl([-float(k) for k in range(256)])
    with pytest.raises(linearity.CurveError):
        linearity.dnl_inl([float(k) for k in range(255)])
    levels = [float(k) for k in range(256)]
    levels[10] = math.inf
    with pytest.raises(linearity.CurveError):
        linearity.dnl_inl(levels)


def test_ten_bit_curve_and_spread():
    levels = [0.0]
    for code in range(1, 1024):
        levels.append(levels[-1] + (1.3 if code == 512 else 1.0))
    dnl, inl = linearity.dnl_inl(levels, 1024)
    unit = 1 + 0.3 / 1023
    assert dnl[511] == pytest.approx(1.3 / unit - 1, abs=1e-9)
    with pytest.raises(linearity.CurveError):
        linearity.dnl_inl(levels)
    # segment t15 of 32 units carries 0.3 more
    assert linearity.unit_spread_pct(levels, 5) == pytest.approx(100 * ((32.3 / 32) / unit - 1), abs=1e-9)
    with pytest.raises(linearity.CurveError):
        linearity.unit_spread_pct(levels[:1000], 5)
