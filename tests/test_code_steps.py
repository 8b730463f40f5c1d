import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from serstep.code_steps import CodeStepError, Edge, code_edges, decode, find_step, measure_steps

ROOT = Path(__file__).resolve().parent.parent
WEIGHTS = (112, 112, 16, 15)
LSB = 2e-3
TAU = 5e-9
HIGH = 1.8
EDGES = [0.2e-6, 0.5e-6, 0.8e-6, 1.1e-6, 1.4e-6]
CODES = [0, 255, 0, 127, 128, 127]
STOP = 1.7e-6
RAMP = 0.2e-9


def bits(code):
    # register outputs t8 to t14, t0 to t6, t7, b0 to b3 as the bench groups them
    return int(code >= 240), int(code >= 112), int(code >= 128), int(code % 16 == 15)


def record(bump=None, codes=CODES, edges=EDGES, tau=TAU, drift=0.0, bits_of=bits, lsb=LSB):
    """Time, OUTP and the four code inputs of a single-pole record, with a triangle added after one edge.

    bump is (edge index, height, width, delay); a negative height is a dip.
    """
    time = np.arange(0.0, STOP + 0.05e-9, 0.05e-9)
    inputs = [np.full(time.size, HIGH * bit) for bit in bits_of(codes[0])]
    outp = np.full(time.size, codes[0] * lsb)
    for edge, before, after in zip(edges, codes, codes[1:]):
        ramp = np.clip((time - edge) / RAMP + 0.5, 0, 1)
        for column, old, new in zip(inputs, bits_of(before), bits_of(after)):
            column += HIGH * (new - old) * ramp
        later = time >= edge
        outp[later] = after * lsb + (outp[later] - after * lsb) * np.exp(-(time[later] - edge) / tau)
    if bump is not None:
        index, height, width, delay = bump
        start = edges[index] + delay
        inside = (time >= start) & (time <= start + width)
        outp[inside] += height * (1 - np.abs(2 * (time[inside] - start) / width - 1))
    outp += drift * time
    return time, outp, inputs


def run(time, outp, inputs, window=100e-9, spread=0.01):
    edges = code_edges(time, inputs, WEIGHTS, HIGH / 2, 1e-9)
    return measure_steps(time, outp, edges, window, spread)


def test_bits_follow_the_codes():
    for code in CODES:
        assert sum(w * b for w, b in zip(WEIGHTS, bits(code))) == code


def test_decode_sums_the_weights_of_the_high_inputs():
    columns = [np.array([0.0, 1.8, 1.8]), np.array([0.0, 0.0, 1.8]), np.array([1.8, 0.0, 1.8])]
    assert list(decode(columns, (100, 10, 1), 0.9)) == [1, 100, 111]


def test_decode_needs_a_weight_for_every_column():
    with pytest.raises(CodeStepError):
        decode([np.zeros(3)], (1, 2), 0.9)


def test_edges_at_the_input_midpoints_with_their_codes():
    time, _, inputs = record()
    edges = code_edges(time, inputs, WEIGHTS, HIGH / 2, 1e-9)
    assert [(edge.before, edge.after) for edge in edges] == list(zip(CODES, CODES[1:]))
    assert [edge.time for edge in edges] == pytest.approx(EDGES, abs=1e-12)


def test_an_input_that_returns_inside_the_gap_fails():
    time = np.linspace(0, 1e-6, 1001)
    pulse = np.where((time > 0.5e-6) & (time < 0.5003e-6), 1.8, 0.0)
    with pytest.raises(CodeStepError):
        code_edges(time, [pulse], (1,), 0.9, 1e-9)


def test_a_record_without_a_change_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(CodeStepError):
        code_edges(time, [np.zeros(101), np.full(101, 1.8)], (1, 2), 0.9, 1e-9)


def test_settling_of_a_single_pole_step():
    lsb, steps = run(*record())
    assert lsb == pytest.approx(LSB, rel=1e-6)
    up = find_step(steps, 0, 255)
    down = find_step(steps, 255, 0)
    assert up.settle == pytest.approx(TAU * math.log(255 / 0.5), abs=0.1e-9)
    assert down.settle == pytest.approx(TAU * math.log(255 / 0.5), abs=0.1e-9)
    assert find_step(steps, 127, 128).settle == pytest.approx(TAU * math.log(1 / 0.5), abs=0.1e-9)


def test_slower_pole_settles_later_and_a_clean_step_has_no_area():
    _, fast = run(*record())
    _, slow = run(*record(tau=2 * TAU))
    assert find_step(slow, 0, 255).settle == pytest.approx(2 * find_step(fast, 0, 255).settle, rel=0.01)
    for step in fast:
        assert step.area == pytest.approx(0, abs=1e-18)
        assert step.peak == pytest.approx(0, abs=1e-9)


def test_glitch_area_and_peak_of_a_bump_above_the_band():
    height, width = 3 * LSB, 2e-9
    _, steps = run(*record(bump=(3, height, width, 60e-9)))
    step = find_step(steps, 127, 128)
    assert step.area == pytest.approx(0.5 * height * width, rel=1e-3)
    assert step.peak == pytest.approx(height, rel=1e-3)
    assert find_step(steps, 128, 127).area == pytest.approx(0, abs=1e-18)


def test_only_the_part_of_a_dip_outside_the_band_counts():
    # a dip of 3 LSB from the 128 level leaves the band below the 127 level by 2 LSB
    height, width = -3 * LSB, 3e-9
    _, steps = run(*record(bump=(3, height, width, 60e-9)))
    step = find_step(steps, 127, 128)
    assert step.area == pytest.approx(0.5 * 2 * LSB * 2e-9, rel=1e-3)
    assert step.peak == pytest.approx(2 * LSB, rel=1e-3)


def test_each_direction_keeps_its_own_glitch():
    height, width = 3 * LSB, 2e-9
    _, first = run(*record(bump=(3, height, width, 60e-9)))
    _, second = run(*record(bump=(4, -height, 2 * width, 60e-9)))
    assert find_step(first, 127, 128).area > 0
    assert find_step(first, 128, 127).area == pytest.approx(0, abs=1e-18)
    assert find_step(second, 128, 127).area == pytest.approx(2 * find_step(first, 127, 128).area, rel=1e-3)
    assert find_step(second, 127, 128).area == pytest.approx(0, abs=1e-18)


def test_a_glitch_in_the_final_window_is_not_a_settled_level():
    with pytest.raises(CodeStepError):
        run(*record(bump=(3, LSB, 2e-9, 250e-9)))


def test_a_level_that_still_moves_fails():
    with pytest.raises(CodeStepError):
        run(*record(drift=0.05 * LSB / 100e-9))


def test_a_slow_step_that_never_settles_fails():
    with pytest.raises(CodeStepError):
        run(*record(tau=100e-9))


def test_a_record_without_full_scale_fails():
    codes = [0, 127, 0, 127, 128, 127]
    with pytest.raises(CodeStepError):
        run(*record(codes=codes))


def test_a_hold_shorter_than_the_window_fails():
    with pytest.raises(CodeStepError):
        run(*record(), window=400e-9)


def test_find_step_needs_exactly_one_match():
    _, steps = run(*record())
    with pytest.raises(CodeStepError):
        find_step(steps, 0, 128)
    with pytest.raises(CodeStepError):
        find_step(steps + steps, 0, 255)


def test_measure_needs_an_edge():
    time, outp, _ = record()
    with pytest.raises(CodeStepError):
        measure_steps(time, outp, [], 100e-9, 0.01)
    with pytest.raises(CodeStepError):
        measure_steps(time, outp, [Edge(0.05e-6, 0, 255)], 100e-9, 0.01)


def post(tmp_path, lines):
    (tmp_path / "code_steps.dat").write_text(lines)
    return subprocess.run([sys.executable, str(ROOT / "benches/code_steps_post.py")], capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


def wrdata(time, outp, inputs):
    columns = [outp] + inputs
    rows = np.column_stack([array for column in columns for array in (time, column)])
    return "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"


def test_post_prints_both_directions(tmp_path):
    time, outp, inputs = record(bump=(3, 3 * LSB, 2e-9, 60e-9))
    done = post(tmp_path, wrdata(time[::4], outp[::4], [column[::4] for column in inputs]))
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    assert figures["settle_ns"] == pytest.approx([31.17, 31.17], abs=0.3)
    assert figures["glitch_pvs"][0] == pytest.approx(6.0, rel=0.05)
    assert figures["glitch_pvs"][1] == pytest.approx(0, abs=1e-3)
    assert figures["glitch_peak_lsb"][0] == pytest.approx(3.0, rel=0.05)
    assert figures["lsb_mv"] == pytest.approx([2.0], rel=1e-4)


@pytest.mark.parametrize("text", ["", "garbled\n", "1 2 3 4\n5 6 7 8\n"])
def test_post_fails_on_a_bad_record(tmp_path, text):
    done = post(tmp_path, text)
    assert done.returncode != 0
    assert "settle_ns" not in done.stdout


# the 10-bit bench groups t16 to t30, t0 to t14, t15 and b0 to b4
WEIGHTS10 = (480, 480, 32, 31)
CODES10 = [0, 1023, 0, 511, 512, 511]


def bits10(code):
    return int(code >= 992), int(code >= 480), int(code >= 512), int(code % 32 == 31)


def record10(bump=None):
    return record(bump=bump, codes=CODES10, bits_of=bits10, lsb=LSB / 4)


def test_bits10_follow_the_codes():
    for code in CODES10:
        assert sum(w * b for w, b in zip(WEIGHTS10, bits10(code))) == code


def test_ten_bit_settling_is_judged_in_the_ten_bit_lsb():
    time, outp, inputs = record10()
    edges = code_edges(time, inputs, WEIGHTS10, HIGH / 2, 1e-9)
    lsb, steps = measure_steps(time, outp, edges, 100e-9, 0.01, full_code=1023)
    assert lsb == pytest.approx(LSB / 4, rel=1e-6)
    assert find_step(steps, 0, 1023).settle == pytest.approx(TAU * math.log(1023 / 0.5), abs=0.1e-9)
    assert find_step(steps, 1023, 0).settle == pytest.approx(TAU * math.log(1023 / 0.5), abs=0.1e-9)
    with pytest.raises(CodeStepError):
        measure_steps(time, outp, edges, 100e-9, 0.01)


def test_ten_bit_post_reads_the_carry_at_511(tmp_path):
    lsb = LSB / 4
    time, outp, inputs = record10(bump=(3, 3 * lsb, 2e-9, 60e-9))
    (tmp_path / "code_steps.dat").write_text(wrdata(time[::4], outp[::4], [column[::4] for column in inputs]))
    done = subprocess.run([sys.executable, str(ROOT / "benches/code_steps_post.py"), "--weights", "480", "480",
                           "32", "31", "--full", "1023"], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    assert figures["settle_ns"] == pytest.approx([TAU * 1e9 * math.log(2046)] * 2, abs=0.3)
    assert figures["glitch_pvs"][0] == pytest.approx(1.5, rel=0.05)
    assert figures["glitch_pvs"][1] == pytest.approx(0, abs=1e-3)
    assert figures["glitch_peak_lsb"][0] == pytest.approx(3.0, rel=0.05)
    assert figures["lsb_mv"] == pytest.approx([0.5], rel=1e-4)
