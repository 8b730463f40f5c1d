import numpy as np
import pytest

from serstep import settling


def exponential(tau=4e-9, edge=10e-9, before=0.0, after=0.51, stop=400e-9, step=0.1e-9):
    time = np.arange(0.0, stop, step)
    value = np.where(time < edge, before, after + (before - after) * np.exp(-(time - edge) / tau))
    return time, value


def test_settle_time_of_a_single_pole():
    # half an lsb of a 255-lsb step: tau ln(510)
    time, value = exponential()
    lsb = 0.51 / 255
    found = settling.settle_time(time, value, 10e-9, 0.51, 0.5 * lsb)
    assert found == pytest.approx(4e-9 * np.log(510), rel=1e-3)


def test_settle_time_falling_step():
    time, value = exponential(before=0.51, after=0.0)
    found = settling.settle_time(time, value, 10e-9, 0.0, 0.001)
    assert found == pytest.approx(4e-9 * np.log(510), rel=1e-3)


def test_settle_time_takes_the_last_exit():
    time, value = exponential(tau=2e-9)
    value = value.copy()
    value[(time > 150e-9) & (time < 160e-9)] += 0.01
    found = settling.settle_time(time, value, 10e-9, 0.51, 0.001)
    assert found == pytest.approx(150e-9, abs=0.2e-9)


def test_unsettled_record_fails():
    time, value = exponential(tau=100e-9, stop=200e-9)
    with pytest.raises(settling.SettleError):
        settling.settle_time(time, value, 10e-9, 0.51, 0.001)
    with pytest.raises(settling.SettleError):
        settling.settle_time(time, value, 500e-9, 0.51, 0.001)


def test_settled_level_and_moving_level():
    time, value = exponential()
    assert settling.settled_level(time, value, 300e-9, 390e-9, 1e-4) == pytest.approx(0.51, abs=1e-9)
    with pytest.raises(settling.SettleError):
        settling.settled_level(time, value, 10e-9, 100e-9, 1e-4)
    with pytest.raises(settling.SettleError):
        settling.settled_level(time, value, 300e-9, 500e-9, 1e-4)


def test_excursion_area_of_triangles():
    # a dip 4 mV deep and 3 ns wide below the lower level, then a peak 2 mV high and 1 ns wide
    time = np.array([0, 10, 11.5, 13, 20, 20.5, 21, 30]) * 1e-9
    value = np.array([0, 0, -0.004, 0, 0.002, 0.004, 0.002, 0.002])
    area = settling.excursion_area(time, value, 0.0, 30e-9, 0.0, 0.002)
    assert area == pytest.approx(0.5 * 0.004 * 3e-9 + 0.5 * 0.002 * 1e-9, rel=1e-9)


def test_excursion_area_ignores_a_clean_ramp():
    time, value = exponential(after=0.002)
    assert settling.excursion_area(time, value, 0.0, 390e-9, 0.0, 0.002) == pytest.approx(0.0, abs=1e-18)
    rising = settling.excursion_area(time, value - 0.001, 0.0, 390e-9, 0.0, 0.002)
    # 10 ns a millivolt below before the edge, then the ramp's own time below zero
    assert rising == pytest.approx(0.001 * 10e-9 + 4e-9 * 0.001 * (1 - np.log(2)), rel=1e-3)


def test_excursion_area_bad_window():
    time, value = exponential()
    with pytest.raises(settling.SettleError):
        settling.excursion_area(time, value, 20e-9, 10e-9, 0.0, 0.002)
    with pytest.raises(settling.SettleError):
        settling.excursion_area(time, value, 0.0, 1e-6, 0.0, 0.002)


def test_load_columns(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([time, time * 2, time, time * 3]))
    found, (first, second) = settling.load_columns(good, 2)
    assert second[-1] == pytest.approx(3e-6)
    assert first[-1] == pytest.approx(2e-6)
    with pytest.raises(settling.SettleError):
        settling.load_columns(good, 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 x\n")
    with pytest.raises(settling.SettleError):
        settling.load_columns(garbled, 1)
    with pytest.raises(settling.SettleError):
        settling.load_columns(tmp_path / "missing.txt", 1)
