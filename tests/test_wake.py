import os
import subprocess
import sys

import numpy as np
import pytest

from serstep import settling, wake

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "wake_post.py")

FULL = 0.51
LOWERED = 0.505


def approach(time, edge, start, final, tau):
    return np.where(time < edge, start, final + (start - final) * np.exp(-(time - edge) / tau))


def ramp(time, edge):
    # crosses mid-supply exactly at edge
    return np.clip((time - edge) / 10e-9 + 0.5, 0.0, 1.0) * 1.8


def record(zero=0.0, taus=(0.4e-6, 0.3e-6, 0.6e-6), stop=61e-6, step=5e-9):
    time = np.arange(0.0, stop, step)
    enable = ramp(time, 1e-6)
    trim = 1.8 - ramp(time, 21e-6) + ramp(time, 41e-6)
    output = np.where(time < 21e-6, approach(time, 1e-6, 0.0, FULL, taus[0]), 0.0)
    output = np.where((time >= 21e-6) & (time < 41e-6), approach(time, 21e-6, FULL, LOWERED, taus[1]), output)
    output = np.where(time >= 41e-6, approach(time, 41e-6, LOWERED, FULL, taus[2]), output)
    return time, output + zero, enable, trim


def expected(taus=(0.4e-6, 0.3e-6, 0.6e-6)):
    half_lsb = 0.5 * FULL / 255
    half_lsb_lowered = 0.5 * LOWERED / 255
    return (
        taus[0] * np.log(FULL / half_lsb),
        taus[1] * np.log((FULL - LOWERED) / half_lsb_lowered),
        taus[2] * np.log((FULL - LOWERED) / half_lsb),
    )


def test_wake_and_both_trim_directions():
    time, output, enable, trim = record()
    found = wake.wake_and_trim(time, output, enable, trim, 0.0, 2e-6, 20e-9)
    wake_s, down_s, up_s = expected()
    assert found["wake_s"] == pytest.approx(wake_s, rel=1e-3)
    assert found["down_s"] == pytest.approx(down_s, rel=1e-3)
    assert found["up_s"] == pytest.approx(up_s, rel=1e-3)
    assert found["full_v"] == pytest.approx(FULL, abs=1e-7)
    assert found["lowered_v"] == pytest.approx(LOWERED, abs=1e-7)
    assert found["lsb_v"] == pytest.approx(FULL / 255, rel=1e-6)


def test_directions_keep_their_own_times():
    taus = (0.4e-6, 0.6e-6, 0.3e-6)
    time, output, enable, trim = record(taus=taus)
    found = wake.wake_and_trim(time, output, enable, trim, 0.0, 2e-6, 20e-9)
    wake_s, down_s, up_s = expected(taus)
    assert found["down_s"] == pytest.approx(down_s, rel=1e-3)
    assert found["up_s"] == pytest.approx(up_s, rel=1e-3)
    assert found["down_s"] > found["up_s"]


def test_lsb_is_taken_above_the_code_zero_level():
    time, output, enable, trim = record(zero=0.02)
    found = wake.wake_and_trim(time, output, enable, trim, 0.02, 2e-6, 20e-9)
    assert found["lsb_v"] == pytest.approx(FULL / 255, rel=1e-6)
    assert found["wake_s"] == pytest.approx(expected()[0], rel=1e-3)


def test_level_still_moving_at_the_end_of_a_hold_fails():
    time, output, enable, trim = record(taus=(0.4e-6, 10e-6, 0.6e-6))
    with pytest.raises(settling.SettleError):
        wake.wake_and_trim(time, output, enable, trim, 0.0, 2e-6, 20e-9)


def test_missing_or_misordered_edges_fail():
    time, output, enable, trim = record()
    with pytest.raises(settling.SettleError):
        wake.wake_and_trim(time, output, enable, np.full_like(trim, 1.8), 0.0, 2e-6, 20e-9)
    twice = np.where((time > 5e-6) & (time < 6e-6), 0.0, enable)
    with pytest.raises(settling.SettleError):
        wake.wake_and_trim(time, output, twice, trim, 0.0, 2e-6, 20e-9)
    late = ramp(time, 30e-6)
    with pytest.raises(settling.SettleError):
        wake.wake_and_trim(time, output, late, trim, 0.0, 2e-6, 20e-9)


def test_dead_output_fails():
    time, output, enable, trim = record()
    with pytest.raises(settling.SettleError):
        wake.wake_and_trim(time, np.zeros_like(output), enable, trim, 0.0, 2e-6, 20e-9)


def write_run(folder, zero_line="zero_code_v = 1e-07\n", garble=False):
    time, output, enable, trim = record()
    data = np.column_stack([time, output, time, enable, time, trim])
    np.savetxt(folder / "wake.txt", data)
    if garble:
        with open(folder / "wake.txt", "a") as wave:
            wave.write("6.1e-05 0.51 6.1e-05 1.8 6.1e-05\n")
    (folder / "run.log").write_text("Circuit: wake\n" + zero_line)


def post(folder):
    return subprocess.run([sys.executable, POST, "--folder", str(folder)], capture_output=True, text=True)


def test_post_prints_every_figure(tmp_path):
    write_run(tmp_path)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("wake_us"))
    assert float(lines["wake_us"]) == pytest.approx(expected()[0] * 1e6, rel=1e-3)
    settles = [float(line.split(" = ")[1]) for line in result.stdout.splitlines() if line.startswith("settle_us")]
    assert settles == pytest.approx([t * 1e6 for t in expected()[1:]], rel=1e-3)
    assert "fs_voltage_v = 0.51000" in result.stdout


@pytest.mark.parametrize("case", ["no wave", "garbled", "no zero"])
def test_post_fails_on_bad_input(tmp_path, case):
    if case == "garbled":
        write_run(tmp_path, garble=True)
    elif case == "no zero":
        write_run(tmp_path, zero_line="")
    else:
        (tmp_path / "run.log").write_text("zero_code_v = 1e-07\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "wake_post:" in result.stderr


def test_ten_bit_lsb_and_band():
    time, output, enable, trim = record()
    found = wake.wake_and_trim(time, output, enable, trim, 0.0, 2e-6, 20e-9, codes=1023)
    assert found["lsb_v"] == pytest.approx(FULL / 1023, rel=1e-6)
    assert found["wake_s"] == pytest.approx(0.4e-6 * np.log(FULL / (0.5 * FULL / 1023)), rel=1e-3)
    assert found["up_s"] == pytest.approx(0.6e-6 * np.log((FULL - LOWERED) / (0.5 * FULL / 1023)), rel=1e-3)
    assert found["wake_s"] > wake.wake_and_trim(time, output, enable, trim, 0.0, 2e-6, 20e-9)["wake_s"]


def test_post_takes_the_full_scale_code(tmp_path):
    write_run(tmp_path)
    result = subprocess.run([sys.executable, POST, "--folder", str(tmp_path), "--codes", "1023"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("wake_us"))
    assert float(lines["wake_us"]) == pytest.approx(0.4 * np.log(2046), rel=1e-3)
