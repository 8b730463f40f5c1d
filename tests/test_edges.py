import numpy as np
import pytest

from serstep import edges


def sine(phase_of, stop=10e-6, step=0.5e-9):
    time = np.arange(0.0, stop, step)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * phase_of(time))


def two_rates(first, second, switch):
    return lambda t: np.where(t < switch, first * t, first * switch + second * (t - switch))


def write_wave(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))


def test_count_is_interpolated():
    time, value = sine(lambda t: 17.3e6 * t)
    found = edges.rising_edges(time, value, 0.9)
    assert edges.count(found, 1.0e-6, 5.0e-6) == pytest.approx(69.2, abs=1e-3)


def test_net_count_sign_and_scale():
    time, value = sine(two_rates(18e6, 21.75e6, 5e-6))
    found = edges.rising_edges(time, value, 0.9)
    net = edges.net_count(found, (0.5e-6, 4.5e-6), (5.5e-6, 9.5e-6))
    assert net == pytest.approx(15.0, abs=1e-3)
    assert edges.net_count(found, (5.5e-6, 9.5e-6), (0.5e-6, 4.5e-6)) == pytest.approx(-15.0, abs=1e-3)


def test_gate_outside_edges_fails():
    time, value = sine(lambda t: 18e6 * t)
    found = edges.rising_edges(time, value, 0.9)
    with pytest.raises(edges.EdgeError):
        edges.count(found, 2e-6, 12e-6)
    with pytest.raises(edges.EdgeError):
        edges.count(found, 5e-6, 4e-6)


def test_start_time_takes_last_outlier():
    period = 50e-9
    times = list(np.arange(60) * period + 1e-6)
    early_big = np.array(times)
    early_big[3] += 20e-9
    early_big[10] += 1e-9
    late_big = np.array(times)
    late_big[3] += 1e-9
    late_big[10] += 20e-9
    for moved in (early_big, late_big):
        start, final = edges.start_time(moved, 0.5e-6)
        assert final == pytest.approx(period, rel=1e-6)
        assert start == pytest.approx(moved[11] - 0.5e-6, rel=1e-9)


def test_start_time_needs_settled_tail():
    chirp = np.cumsum(np.linspace(40e-9, 80e-9, 40))
    with pytest.raises(edges.EdgeError):
        edges.start_time(chirp, 0.0)


def test_gain_command(tmp_path, capsys):
    time, value = sine(lambda t: 18e6 * t, stop=11.3e-6)
    write_wave(tmp_path / "base.txt", time, value)
    time, value = sine(two_rates(18e6, 21.75e6, 6.2e-6), stop=11.3e-6)
    write_wave(tmp_path / "step.txt", time, value)
    (tmp_path / "run.log").write_text("b0_step_lsb = 0.5\n")
    status = edges.main(["--folder", str(tmp_path), "--level", "0.9", "gain", "--base", "base.txt",
                         "--step", "step.txt", "--down", "2e-6", "6e-6", "--up", "7.2e-6", "11.2e-6",
                         "--step-figure", "b0_step_lsb"])
    assert status == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["counts_per_lsb"]) == pytest.approx(30.0, abs=1e-2)
    assert float(lines["base_net_counts"]) == pytest.approx(0.0, abs=1e-3)


def test_gain_command_on_one_waveform(tmp_path, capsys):
    # base cycle at 18 MHz in both gates, then a cycle whose up gate runs at 21.75 MHz
    time, value = sine(two_rates(18e6, 21.75e6, 17.5e-6), stop=22e-6)
    write_wave(tmp_path / "both.txt", time, value)
    (tmp_path / "run.log").write_text("b0_step_lsb = 0.5\n")
    arguments = ["--folder", str(tmp_path), "--level", "0.9", "gain", "--base", "both.txt", "--step", "both.txt",
                 "--down", "2e-6", "6e-6", "--up", "7.2e-6", "11.2e-6",
                 "--step-down", "12.5e-6", "16.5e-6", "--step-up", "17.7e-6", "21.7e-6", "--step-figure", "b0_step_lsb"]
    assert edges.main(arguments) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["counts_per_lsb"]) == pytest.approx(30.0, abs=1e-2)
    assert float(lines["step_net_counts"]) == pytest.approx(15.0, abs=1e-3)

    # the same gates swapped read the step with its sign turned
    swapped = arguments[:]
    swapped[arguments.index("--step-down") + 1:arguments.index("--step-down") + 3] = ["17.7e-6", "21.7e-6"]
    swapped[arguments.index("--step-up") + 1:arguments.index("--step-up") + 3] = ["12.5e-6", "16.5e-6"]
    assert edges.main(swapped) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["counts_per_lsb"]) == pytest.approx(-30.0, abs=1e-2)

    # a step gate past the waveform's end cannot be counted
    late = arguments[:]
    late[arguments.index("--step-up") + 2] = "23e-6"
    assert edges.main(late) != 0


@pytest.mark.parametrize("text", ["", "0 0.1\n", "time value\n1 2\n", "0 nan\n1e-9 1\n2e-9 0\n"])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(edges.EdgeError):
        edges.load_waveform(path)


def test_missing_inputs_exit_non_zero(tmp_path):
    assert edges.main(["--folder", str(tmp_path), "startup", "--wave", "none.txt", "--since", "0"]) != 0
    time, value = sine(lambda t: 18e6 * t, stop=11.3e-6)
    write_wave(tmp_path / "base.txt", time, value)
    arguments = ["--folder", str(tmp_path), "gain", "--base", "base.txt", "--step", "base.txt",
                 "--down", "2e-6", "6e-6", "--up", "7.2e-6", "11.2e-6", "--step-figure", "b0_step_lsb"]
    assert edges.main(arguments) != 0
    (tmp_path / "run.log").write_text("b0_step_lsb = 1.0\nb0_step_lsb = 1.0\n")
    assert edges.main(arguments) != 0
    (tmp_path / "run.log").write_text("b0_step_lsb = garbage\n")
    assert edges.main(arguments) != 0


def test_gate_edges_known_count():
    time, value = sine(lambda t: 9e6 * t, stop=12e-6)
    assert edges.gate_edges(time, value, 0.54, 1.26, 7.4e-6, 11.4e-6) == 36
    time, value = sine(lambda t: 18e6 * t, stop=12e-6)
    assert edges.gate_edges(time, value, 0.54, 1.26, 7.4e-6, 11.4e-6) == 72


def test_gate_edges_ignore_ringing():
    time, value = sine(lambda t: 9e6 * t, stop=12e-6)
    ringing = value + 0.4 * np.sin(2 * np.pi * 400e6 * time) * (value > 1.0)
    assert np.sum((ringing[:-1] < 1.26) & (ringing[1:] >= 1.26)) > 100
    assert edges.gate_edges(time, ringing, 0.54, 1.26, 7.4e-6, 11.4e-6) == 36


def test_gate_edges_of_a_stopped_ring_are_zero():
    time = np.arange(0.0, 12e-6, 1e-9)
    assert edges.gate_edges(time, np.full_like(time, 1.8), 0.54, 1.26, 7.4e-6, 11.4e-6) == 0


def test_gate_edges_need_a_covered_gate():
    time, value = sine(lambda t: 9e6 * t, stop=10e-6)
    with pytest.raises(edges.EdgeError):
        edges.gate_edges(time, value, 0.54, 1.26, 7.4e-6, 11.4e-6)
    with pytest.raises(edges.EdgeError):
        edges.gate_edges(time, value, 0.54, 1.26, 5e-6, 4e-6)
    with pytest.raises(edges.EdgeError):
        edges.gate_edges(time, value, 1.26, 0.54, 1e-6, 4e-6)


def test_gate_command(tmp_path, capsys):
    time, value = sine(lambda t: 9e6 * t, stop=12e-6)
    write_wave(tmp_path / "cko.txt", time, value)
    arguments = ["--folder", str(tmp_path), "--level", "0.9", "gate", "--wave", "cko.txt",
                 "--gate", "7.4e-6", "11.4e-6", "--figure", "min_gate_counts"]
    assert edges.main(arguments) == 0
    assert capsys.readouterr().out == "min_gate_counts = 36\n"
    (tmp_path / "cko.txt").write_text("0 0.1\n1e-9 zero\n")
    assert edges.main(arguments) != 0
    (tmp_path / "cko.txt").unlink()
    assert edges.main(arguments) != 0
