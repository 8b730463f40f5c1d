import numpy as np
import pytest

from serstep import recovery
from serstep.settling import SettleError


def test_code_returns_on_the_third_edge_after_release():
    # rst_n high again at 1101 ns: edges at 1200 and 1300 release the logic, 1400 loads the code
    assert recovery.code_return_ns(1001.0, 100.0, 100.0) == pytest.approx(1400.0)
    assert recovery.code_return_ns(1099.0, 100.0, 100.0) == pytest.approx(1400.0)
    assert recovery.code_return_ns(1101.0, 100.0, 100.0) == pytest.approx(1500.0)
    assert recovery.code_return_ns(1001.0, 250.0, 100.0) == pytest.approx(1500.0)


def test_code_return_refuses_an_edge_or_a_bad_width():
    with pytest.raises(SettleError):
        recovery.code_return_ns(1000.0, 100.0, 100.0)
    with pytest.raises(SettleError):
        recovery.code_return_ns(1001.0, 0.0, 100.0)
    with pytest.raises(SettleError):
        recovery.code_return_ns(1001.0, 100.0, -100.0)


def test_errors_are_magnitudes_in_lsb():
    lsb = 0.002
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    value = 0.51 + lsb * np.array([0.0, 2.0, -3.0, 0.25])
    errors = recovery.errors_lsb(time, value, 0.51, lsb, [1e-6, 2e-6, 3e-6, 1.5e-6])
    assert errors == pytest.approx([2.0, 3.0, 0.25, 0.5])


def test_errors_outside_the_record_or_without_an_lsb_fail():
    time = np.array([0.0, 1e-6])
    value = np.array([0.5, 0.5])
    with pytest.raises(SettleError):
        recovery.errors_lsb(time, value, 0.5, 0.002, [2e-6])
    with pytest.raises(SettleError):
        recovery.errors_lsb(time, value, 0.5, 0.0, [0.5e-6])
    with pytest.raises(SettleError):
        recovery.errors_lsb(time, value, 0.5, -0.002, [0.5e-6])
