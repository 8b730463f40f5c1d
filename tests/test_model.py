import math

import numpy as np
import pytest

from serstep import model


def sd_figures(standing=4.2, gain=0.998, pedestal=-0.004, slope=0.002):
    """Figures of the s&d run for a circuit that follows the model's equations exactly, in A."""
    cycles, _ = model.sd_schedule()
    figures = {}
    base_m1 = 15.0
    for number, cycle in enumerate(cycles):
        _, units_a, units_b, bias0, bias1 = cycle["kind"]
        m1 = units_a + model.SD_BIAS0_UNITS * bias0 + model.SD_BIAS1_UNITS * bias1
        net = gain * (units_b - units_a) + pedestal + slope * (m1 - base_m1)
        figures[f"load_down{number}"] = standing * 1e-6
        figures[f"load_up{number}"] = (standing + net) * 1e-6
        figures[f"input_down{number}"] = units_a * 1e-6
        figures[f"input_up{number}"] = units_b * 1e-6
    return figures, cycles


def test_sd_parameters_known_answer():
    figures, cycles = sd_figures()
    parameters, fit_error = model.sd_parameters(figures, cycles)
    assert parameters["standing_ua"] == pytest.approx(4.2, abs=1e-9)
    assert parameters["gain"] == pytest.approx(0.998, abs=1e-9)
    assert parameters["pedestal_ua"] == pytest.approx(-0.004, abs=1e-9)
    assert parameters["pedestal_slope"] == pytest.approx(0.002, abs=1e-9)
    assert parameters["pedestal_m1_ua"] == pytest.approx(15.0, abs=1e-9)
    assert fit_error < 1e-9


def test_sd_parameters_sign_of_pedestal_and_slope():
    figures, cycles = sd_figures(pedestal=0.004, slope=-0.002)
    parameters, _ = model.sd_parameters(figures, cycles)
    assert parameters["pedestal_ua"] == pytest.approx(0.004, abs=1e-9)
    assert parameters["pedestal_slope"] == pytest.approx(-0.002, abs=1e-9)


def test_sd_parameters_missing_figure_fails():
    figures, cycles = sd_figures()
    del figures["load_up3"]
    with pytest.raises(model.ModelError, match="load_up3"):
        model.sd_parameters(figures, cycles)


def square_wave(tmp_path, frequencies_mhz, start_us):
    """cko file with one frequency in each ico window, phase carried, sampled every 0.1 ns."""
    windows, stop = model.ico_schedule()
    time = np.arange(0.0, stop * 1e-6, 1e-10)
    frequency = np.zeros_like(time)
    frequency[time >= start_us * 1e-6] = frequencies_mhz[0] * 1e6
    for (_, begin, _, _), value in zip(windows, frequencies_mhz):
        frequency[time >= begin * 1e-6] = value * 1e6
    phase = np.cumsum(frequency) * 1e-10
    value = np.where(np.mod(phase, 1.0) >= 0.5, 1.8, 0.0)
    np.savetxt(tmp_path / "ico_model.cko", np.column_stack([time, value]))
    return windows


def test_ico_parameters_known_answer(tmp_path):
    frequencies = [9.0, 12.5, 16.0]
    windows = square_wave(tmp_path, frequencies, model.ICO_START_US + 0.1)
    figures = {f"current{k}": (3 + k) * 1e-6 for k in range(3)}
    parameters = model.ico_parameters(tmp_path, windows, figures, 0.9)
    for k, frequency in enumerate(frequencies):
        assert parameters[f"ico_frequency{k}_mhz"] == pytest.approx(frequency, rel=2e-3)
        assert parameters[f"ico_current{k}_ua"] == pytest.approx(3 + k)
    # first rising edge half a period after the ring starts
    assert parameters["ico_start_ns"] == pytest.approx(100 + 500 / 9.0, abs=0.5)


def test_ico_parameters_currents_must_rise(tmp_path):
    windows = square_wave(tmp_path, [9.0, 12.5, 16.0], model.ICO_START_US + 0.1)
    figures = {f"current{k}": (6 - k) * 1e-6 for k in range(3)}
    with pytest.raises(model.ModelError, match="do not rise"):
        model.ico_parameters(tmp_path, windows, figures, 0.9)


def test_ico_parameters_stopped_ring_fails(tmp_path):
    windows, stop = model.ico_schedule()
    np.savetxt(tmp_path / "ico_model.cko", np.column_stack([[0, stop * 1e-6], [0, 0]]))
    with pytest.raises(model.ModelError, match="edges in window"):
        model.ico_parameters(tmp_path, windows, {}, 0.9)


def test_gate_phases(tmp_path):
    path = tmp_path / "phases.txt"
    path.write_text("open 100.0 3.25\nclose 4100.0 75.5\nopen 5300.0 97.0\nclose 9300.0 182.25\n")
    assert model.gate_phases(path) == [72.25, 85.25]


@pytest.mark.parametrize("text", ["close 100.0 3.0\n", "open 100.0\n", "open 100.0 x\n", "gate 1 2\n"])
def test_gate_phases_garbled_fails(tmp_path, text):
    path = tmp_path / "phases.txt"
    path.write_text(text)
    with pytest.raises((model.ModelError, ValueError)):
        model.gate_phases(path)


def levels_with_b0(step_lsb):
    levels = [float(code) for code in range(256)]
    levels[1] = step_lsb
    # keep full scale at 255 so the mean step stays one
    return levels


def test_counts_per_lsb_known_answer():
    # base nets 0.5 a cycle, b0 nets 12.5 a cycle, over two cycles each
    gates = [70.0, 70.5, 71.0, 71.5, 70.0, 82.5, 71.0, 83.5]
    assert model.counts_per_lsb(gates, 2, levels_with_b0(1.0)) == pytest.approx(12.0)
    assert model.counts_per_lsb(gates, 2, levels_with_b0(1.2)) == pytest.approx(10.0)


def test_counts_per_lsb_order_matters():
    # b0 below the baseline gives a negative figure, never its magnitude
    gates = [70.0, 82.5, 71.0, 83.5, 70.0, 70.5, 71.0, 71.5]
    assert model.counts_per_lsb(gates, 2, levels_with_b0(1.0)) == pytest.approx(-12.0)


def test_counts_per_lsb_too_few_gates_fails():
    with pytest.raises(model.ModelError):
        model.counts_per_lsb([70.0, 70.5, 71.0], 2, levels_with_b0(1.0))


def test_write_parameters_refuses_nan(tmp_path):
    with pytest.raises(model.ModelError, match="gain"):
        model.write_parameters(tmp_path / "p.txt", {"gain": math.nan})


def test_planted_parameters_known_answer():
    array = {f"{name}_ua": (16.0 if name.startswith("t") else 2.0 ** int(name[1:])) * 1.02
             for name in model.SEGMENT_NAMES}
    array["zero_ua"] = 0.001
    planted = model.planted_parameters(array, {0: 1.0, 14: -0.5})
    assert planted["t0_ua"] == pytest.approx(17.0 * 1.02)
    assert planted["t14_ua"] == pytest.approx(15.5 * 1.02)
    assert planted["t7_ua"] == array["t7_ua"]
    assert planted["zero_ua"] == array["zero_ua"]
