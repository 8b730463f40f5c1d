import math

import pytest

from serstep.steps import StepError, net_counts, normalised, step_errors


def test_equal_steps_give_no_error():
    assert step_errors([2.0] * 15, [15.0] * 15) == pytest.approx([0.0] * 15)


def test_planted_error_is_found_in_lsb():
    dc = [1.0] * 15
    selftest = [15.0] * 15
    selftest[3] = 16.5
    selftest[9] = 13.5
    errors = step_errors(dc, selftest)
    assert errors[3] == pytest.approx(0.1)
    assert errors[9] == pytest.approx(-0.1)
    assert errors[0] == pytest.approx(0.0)


def test_scale_of_either_side_drops_out():
    dc = [1.0, 1.2, 0.8]
    assert step_errors(dc, [10.0, 12.0, 8.0]) == pytest.approx([0.0, 0.0, 0.0])
    assert step_errors([2 * step for step in dc], [10.0, 12.0, 8.0]) == pytest.approx([0.0, 0.0, 0.0])


def test_sign_follows_the_self_test():
    dc = [1.0, 1.0]
    low_first = step_errors(dc, [9.0, 11.0])
    high_first = step_errors(dc, [11.0, 9.0])
    assert low_first == pytest.approx([-0.1, 0.1])
    assert high_first == pytest.approx([0.1, -0.1])


def test_swapped_steps_show_as_errors():
    dc = [0.5, 1.5]
    assert step_errors(dc, [1.5, 0.5]) == pytest.approx([1.0, -1.0])


def test_net_counts_subtract_the_baseline():
    assert net_counts([16, 14], 1) == [15.0, 13.0]
    assert net_counts([16, 14], -1) == [17.0, 15.0]


@pytest.mark.parametrize("dc, selftest", [
    ([], []),
    ([1.0, 1.0], [1.0]),
    ([1.0, math.nan], [1.0, 1.0]),
    ([1.0, 1.0], [1.0, math.inf]),
    ([-1.0, -1.0], [1.0, 1.0]),
    ([1.0, 1.0], [0.0, 0.0]),
])
def test_bad_input_fails(dc, selftest):
    with pytest.raises(StepError):
        step_errors(dc, selftest)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        normalised(["12", "x"])
    with pytest.raises(StepError):
        net_counts([1.0], math.nan)
