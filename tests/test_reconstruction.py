import math
import os
import subprocess
import sys

import pytest

from serstep import linearity, reconstruction
from serstep.reconstruction import CountFile, ReconstructionError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


NAMES8 = reconstruction.VERSIONS[8].names
NAMES10 = reconstruction.VERSIONS[10].names


def case(name, bits=8):
    return os.path.join(CASES, f"counts{'' if bits == 8 else bits}_{name}.txt")


def text_of(name, bits=8):
    with open(case(name, bits)) as handle:
        return handle.read()


def count_text(steps, cycles=2, base=0, bits=8):
    names = reconstruction.VERSIONS[bits].names
    lines = ["# serstep self-test counts", f"bits {bits}", f"cycles {cycles}", "status bist_error 0 min_gate_count 61",
             f"base {base}"]
    lines += [f"{name} {base + steps}" for name in names[1:]]
    return "\n".join(lines + [f"end {len(names)}"]) + "\n"


def estimate_of(name, bits=8):
    return reconstruction.estimate(reconstruction.read_count_file(case(name, bits), bits))


# known answers

def test_equal_steps_give_zero_dnl_and_inl():
    result = reconstruction.read_count_file(case("nominal"), 8)
    assert result.bits == 8
    assert result.cycles == 2
    assert result.bist_error == 0
    assert result.min_gate_count == 61
    assert list(result.counts) == list(NAMES8)
    assert result.counts["base"] == 1
    assert result.counts["t14"] == 25
    curve = reconstruction.levels(result)
    assert curve == [24.0 * code for code in range(256)]
    assert reconstruction.mean_step(curve, result.cycles) == 12.0
    dnl, inl = reconstruction.estimate(result)
    assert dnl == pytest.approx([0.0] * 255, abs=1e-12)
    assert inl == pytest.approx([0.0] * 256, abs=1e-12)


def test_non_monotonic_thermometer_step():
    # t3 steps down by one unit over a baseline of 3, so segment T3 carries 14 units
    dnl, inl = estimate_of("nonmonotonic")
    lsb = (255 * 24 - 48) / 255
    for code in range(1, 256):
        step = -24 if code == 64 else 24
        assert dnl[code - 1] == pytest.approx(step / lsb - 1, abs=1e-12)
    assert dnl[63] == pytest.approx(-2.00791, abs=1e-5)
    assert inl[63] == pytest.approx(63 * 24 / lsb - 63, abs=1e-12)
    assert inl[64] == pytest.approx((64 * 24 - 48) / lsb - 64, abs=1e-12)
    assert linearity.peak(dnl) == pytest.approx(-2.00791, abs=1e-5)
    assert linearity.peak(inl) == pytest.approx(-1.50988, abs=1e-5)


@pytest.mark.parametrize("name, low_step, high_step", [("swapped_a", 36, 12), ("swapped_b", 12, 36)])
def test_swapped_thermometer_steps_follow_their_segment(name, low_step, high_step):
    # t2 switches in at code 48 and t9 at code 160
    dnl, inl = estimate_of(name)
    assert dnl[47] == pytest.approx(low_step / 24 - 1, abs=1e-12)
    assert dnl[159] == pytest.approx(high_step / 24 - 1, abs=1e-12)
    others = [value for code, value in enumerate(dnl, start=1) if code not in (48, 160)]
    assert others == pytest.approx([0.0] * 253, abs=1e-12)
    assert inl[47] == pytest.approx(0.0, abs=1e-12)
    assert inl[100] == pytest.approx(low_step / 24 - 1, abs=1e-12)
    assert inl[160] == pytest.approx(0.0, abs=1e-12)


def test_swapped_files_differ_only_in_the_two_counts():
    first = text_of("swapped_a").splitlines()
    second = text_of("swapped_b").splitlines()
    changed = [(a, b) for a, b in zip(first, second) if a != b]
    assert changed == [("# t2 of 36 and t9 of 12 counts", "# t2 of 12 and t9 of 36 counts"),
                       ("t2 37", "t2 13"), ("t9 13", "t9 37")]


def test_binary_step_error_carries_up_the_segments():
    # b2 measures 36 counts, so B2 = 108, B3 = 204 and every T = 408
    result = reconstruction.read_count_file(case("binary_error"), 8)
    binary, thermometer = reconstruction.segment_steps(result.counts, 8)
    assert binary == [24, 48, 108, 204]
    assert thermometer == [408] * 15
    dnl, inl = reconstruction.estimate(result)
    lsb = (15 * 408 + 384) / 255
    for code in range(1, 256):
        step = 36 if code % 8 == 4 else 24
        assert dnl[code - 1] == pytest.approx(step / lsb - 1, abs=1e-12)
    for carry in (1, 2, 8, 16, 128):
        assert dnl[carry - 1] == pytest.approx(-0.059041, abs=1e-6)
    assert dnl[3] == pytest.approx(0.411439, abs=1e-6)
    assert inl[4] == pytest.approx(108 / lsb - 4, abs=1e-12)


def test_baseline_is_taken_off_every_step():
    plain = reconstruction.parse_count_file(count_text(24, base=0), 8)
    offset = reconstruction.parse_count_file(count_text(24, base=30), 8)
    assert reconstruction.levels(offset) == reconstruction.levels(plain)


def test_mean_step_is_taken_a_cycle():
    for steps, cycles in ((6, 1), (8, 2), (4, 1), (40, 1), (80, 2)):
        result = reconstruction.parse_count_file(count_text(steps, cycles), 8)
        assert reconstruction.mean_step(reconstruction.levels(result), cycles) == steps / cycles
    for steps, cycles in ((6, 2), (60, 1), (3, 1), (41, 1), (82, 2)):
        with pytest.raises(ReconstructionError, match="mean step"):
            reconstruction.parse_count_file(count_text(steps, cycles), 8)


def test_non_finite_count_fails():
    for bits, cycles, steps in ((8, 2, 24), (10, 16, 192)):
        counts = dict.fromkeys(reconstruction.VERSIONS[bits].names, steps)
        counts["base"] = 0
        reconstruction.levels(CountFile(bits, cycles, 0, 61, dict(counts)))
        for bad in (math.nan, math.inf, -math.inf):
            counts["t5"] = bad
            with pytest.raises(ReconstructionError, match="not finite"):
                reconstruction.levels(CountFile(bits, cycles, 0, 61, dict(counts)))


# bad files

@pytest.mark.parametrize("name, bits", [("nominal", 8), ("nonmonotonic", 8), ("nominal", 10), ("nonmonotonic", 10)])
def test_file_cut_at_every_byte_fails(name, bits):
    text = text_of(name, bits)
    reconstruction.parse_count_file(text, bits)
    last = "end 20" if bits == 8 else "end 37"
    with pytest.raises(ReconstructionError, match=f"no newline after '{last}'"):
        reconstruction.parse_count_file(text[:-1], bits)
    for size in range(len(text)):
        with pytest.raises(ReconstructionError):
            reconstruction.parse_count_file(text[:size], bits)


@pytest.mark.parametrize("name, where", [
    ("garbled", ":9:"),
    ("missing_line", ":17:"),
    ("repeated_line", ":18:"),
    ("extra_line", ":26:"),
    ("out_of_order", ":8:"),
    ("after_end", ":27:"),
    ("no_header", ":1:"),
    ("comment_after_header", ":8:"),
    ("nan", ":15:"),
    ("inf", ":15:"),
    ("fraction", ":15:"),
    ("out_of_range", ":15:"),
    ("bist_error", ":5: bist_error"),
    ("all_zero", "mean step of 0 "),
    ("step_above_40", "mean step of 41 "),
])
def test_bad_case_file_fails(name, where):
    with pytest.raises(ReconstructionError, match=where):
        reconstruction.read_count_file(case(name), 8)


@pytest.mark.parametrize("name, where", [
    ("garbled", ":10: expected 'b3 N'"),
    ("missing_line", ":19: expected 't7 N'"),
    ("repeated_line", ":20: expected 't8 N'"),
    ("extra_line", ":43: expected 'end 37'"),
    ("nan", ":42: 'nan' is not"),
    ("bist_error", ":5: bist_error is set"),
    ("step_above_40", "mean step of 41 "),
])
def test_bad_ten_bit_case_file_fails(name, where):
    with pytest.raises(ReconstructionError, match=where):
        reconstruction.read_count_file(case(name, 10), 10)


@pytest.mark.parametrize("old, new", [
    ("b1 25\n", "b1  25\n"),
    ("b1 25\n", " b1 25\n"),
    ("b1 25\n", "b1\t25\n"),
    ("b1 25\n", "b1 25\r\n"),
    ("b1 25\n", "b1 +25\n"),
    ("b1 25\n", "b1 025\n"),
    ("b1 25\n", "b1 25 25\n"),
    ("b1 25\n", "B1 25\n"),
    ("b1 25\n", "b1 25\n\n"),
    ("b1 25\n", "b1 -513\n"),
    ("b1 25\n", "b1 1e1\n"),
    ("cycles 2\n", "cycles 3\n"),
    ("bits 8\n", "bits 9\n"),
    ("bits 8\n", "bits 10\n"),
    ("bits 8\n", ""),
    ("bits 8\ncycles 2\n", "cycles 2\nbits 8\n"),
    ("cycles 2\n", "cycles 0\n"),
    ("cycles 2\n", ""),
    ("bist_error 0", "bist_error 2"),
    ("min_gate_count 61", "min_gate_count 512"),
    ("min_gate_count 61", "min_gate_count -1"),
    ("min_gate_count 61\n", "\n"),
    ("end 20\n", "end 19\n"),
    ("end 20\n", "end 20\n\n"),
    ("end 20\n", "end 20\nend 20\n"),
])
def test_edited_line_fails(old, new):
    text = text_of("nominal")
    assert text.count(old) == 1
    with pytest.raises(ReconstructionError):
        reconstruction.parse_count_file(text.replace(old, new), 8)


@pytest.mark.parametrize("old, new", [
    ("b4 197\n", "b4 4096\n"),
    ("b4 197\n", "b4 -4097\n"),
    ("b4 197\n", "b4 197\nb5 197\n"),
    ("t30 197\n", ""),
    ("t30 197\n", "t30 197\nt30 197\n"),
    ("t30 197\n", "t31 197\n"),
    ("cycles 16\n", "cycles 17\n"),
    ("cycles 16\n", "cycles 0\n"),
    ("min_gate_count 61", "min_gate_count 4096"),
    ("bits 10\n", "bits 8\n"),
    ("end 37\n", "end 36\n"),
    ("end 37\n", "end 20\n"),
])
def test_edited_ten_bit_line_fails(old, new):
    text = text_of("nominal", 10)
    assert text.count(old) == 1
    with pytest.raises(ReconstructionError):
        reconstruction.parse_count_file(text.replace(old, new), 10)


def test_ten_bit_counts_use_the_whole_counter():
    # a +8 LSB step at 20 counts per LSB over 16 cycles, and the largest gate the status can hold
    text = text_of("nominal", 10).replace("t30 197\n", "t30 2565\n").replace("min_gate_count 61", "min_gate_count 4095")
    result = reconstruction.parse_count_file(text, 10)
    assert result.counts["t30"] == 2565
    assert result.min_gate_count == 4095


def test_trailing_blanks_are_accepted():
    text = text_of("nominal")
    padded = text.replace("b1 25\n", "b1 25 \t\n").replace("end 20\n", "end 20  \n")
    assert reconstruction.parse_count_file(padded, 8) == reconstruction.parse_count_file(text, 8)


def test_missing_file_fails():
    with pytest.raises(ReconstructionError, match="counts_absent"):
        reconstruction.read_count_file(case("absent"), 8)


# the caller's version

@pytest.mark.parametrize("bits, other", [(8, 10), (10, 8)])
def test_file_of_the_other_version_fails(bits, other):
    reconstruction.read_count_file(case("nominal", bits), bits)
    with pytest.raises(ReconstructionError, match=f":3: the file holds a {bits}-bit self-test, expected {other} bits"):
        reconstruction.read_count_file(case("nominal", bits), other)


def test_unknown_version_fails():
    with pytest.raises(ReconstructionError, match="no 9-bit version"):
        reconstruction.read_count_file(case("nominal"), 9)


# ten bits

def test_ten_bit_equal_steps_give_zero_dnl_and_inl():
    result = reconstruction.read_count_file(case("nominal", 10), 10)
    assert (result.bits, result.cycles, result.min_gate_count) == (10, 16, 61)
    assert list(result.counts) == list(NAMES10)
    assert len(NAMES10) == 37
    curve = reconstruction.levels(result)
    assert curve == [192.0 * code for code in range(1024)]
    assert reconstruction.mean_step(curve, result.cycles) == 12.0
    dnl, inl = reconstruction.estimate(result)
    assert len(dnl) == 1023 and len(inl) == 1024
    assert dnl == pytest.approx([0.0] * 1023, abs=1e-12)
    assert inl == pytest.approx([0.0] * 1024, abs=1e-12)


def test_ten_bit_non_monotonic_thermometer_step():
    # t10 steps down by one LSB over the baseline, so T10 carries 30 LSB and switches in at code 352
    dnl, inl = estimate_of("nonmonotonic", 10)
    lsb = 1021 * 192 / 1023
    for code in range(1, 1024):
        step = -192 if code == 352 else 192
        assert dnl[code - 1] == pytest.approx(step / lsb - 1, abs=1e-12)
    assert dnl[351] == pytest.approx(-2.001959, abs=1e-6)
    assert inl[351] == pytest.approx(351 * 192 / lsb - 351, abs=1e-12)
    assert inl[352] == pytest.approx(350 * 192 / lsb - 352, abs=1e-12)
    assert linearity.peak(dnl) == pytest.approx(-2.001959, abs=1e-6)
    assert linearity.peak(inl) == pytest.approx(-1.314398, abs=1e-6)


@pytest.mark.parametrize("name, low_step, high_step", [("swapped_a", 288, 96), ("swapped_b", 96, 288)])
def test_ten_bit_swapped_thermometer_steps_follow_their_segment(name, low_step, high_step):
    # t2 switches in at code 96 and t20 at code 672
    dnl, inl = estimate_of(name, 10)
    assert dnl[95] == pytest.approx(low_step / 192 - 1, abs=1e-12)
    assert dnl[671] == pytest.approx(high_step / 192 - 1, abs=1e-12)
    others = [value for code, value in enumerate(dnl, start=1) if code not in (96, 672)]
    assert others == pytest.approx([0.0] * 1021, abs=1e-12)
    assert inl[95] == pytest.approx(0.0, abs=1e-12)
    assert inl[300] == pytest.approx(low_step / 192 - 1, abs=1e-12)
    assert inl[672] == pytest.approx(0.0, abs=1e-12)


def test_ten_bit_binary_steps_carry_to_the_fifth_bit():
    # b4 measures two LSB, so B4 = 384 + B3 + B2 + B1 + B0 and every T = 192 + B0 + ... + B4
    counts = dict.fromkeys(NAMES10, 197)
    counts["base"] = 5
    counts["b4"] = 5 + 384
    binary, thermometer = reconstruction.segment_steps(counts, 10)
    assert binary == [192, 384, 768, 1536, 3264]
    assert thermometer == [6336] * 31
    counts["b4"] = 5 + 192
    counts["b0"] = 5 + 384
    binary, thermometer = reconstruction.segment_steps(counts, 10)
    assert binary == [384, 576, 1152, 2304, 4608]
    assert thermometer == [9216] * 31


def test_ten_bit_mean_step_window():
    for steps, cycles in ((64, 16), (640, 16), (4, 1), (40, 1)):
        result = reconstruction.parse_count_file(count_text(steps, cycles, bits=10), 10)
        assert reconstruction.mean_step(reconstruction.levels(result), cycles) == steps / cycles
    for steps, cycles in ((63, 16), (657, 16), (3, 1)):
        with pytest.raises(ReconstructionError, match="mean step"):
            reconstruction.parse_count_file(count_text(steps, cycles, bits=10), 10)


# comparison with a swept curve

def test_largest_difference_picks_the_worst_in_both_orders():
    assert reconstruction.largest_difference([0.1, -0.3], [0.0, 0.0]) == pytest.approx(0.3)
    assert reconstruction.largest_difference([-0.3, 0.1], [0.0, 0.0]) == pytest.approx(0.3)
    assert reconstruction.largest_difference([0.3, -0.1], [0.0, 0.0]) == pytest.approx(0.3)
    assert reconstruction.largest_difference([-0.1, 0.3], [0.0, 0.0]) == pytest.approx(0.3)


def test_largest_difference_takes_estimate_less_swept():
    assert reconstruction.largest_difference([1.0, 2.0], [1.2, 1.5]) == pytest.approx(0.5)
    assert reconstruction.largest_difference([1.0, 2.0], [1.6, 1.9]) == pytest.approx(0.6)
    assert reconstruction.largest_difference([1.6, 1.9], [1.0, 2.0]) == pytest.approx(0.6)


@pytest.mark.parametrize("estimated, swept", [
    ([0.1, 0.2], [0.1]),
    ([0.1], [0.1, 0.2]),
    ([], []),
    ([math.nan, 0.0], [0.0, 0.0]),
    ([0.0, 0.0], [0.0, math.inf]),
])
def test_largest_difference_refuses_bad_lists(estimated, swept):
    with pytest.raises(ReconstructionError):
        reconstruction.largest_difference(estimated, swept)


def test_estimate_errors_against_a_swept_curve():
    first = reconstruction.read_count_file(case("swapped_a"), 8)
    second = reconstruction.read_count_file(case("swapped_b"), 8)
    swept = linearity.dnl_inl(reconstruction.levels(second))
    assert reconstruction.estimate_errors(reconstruction.estimate(first), swept) == pytest.approx((1.0, 1.0))
    same = reconstruction.estimate_errors(reconstruction.estimate(second), swept)
    assert same == pytest.approx((0.0, 0.0), abs=1e-12)


# command line

def write_levels(path, levels):
    with open(path, "w") as handle:
        handle.write("code level\n")
        for code, level in enumerate(levels):
            handle.write(f"{code} {level * 1e-6:.9e}\n")


def figures(output):
    found = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_command_prints_counts_and_peaks(capsys):
    assert reconstruction.main([case("nonmonotonic"), "--bits", "8"]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["base_count"] == 3
    assert printed["t3_count"] == -21
    assert printed["t14_count"] == 27
    assert len([name for name in printed if name.endswith("_count")]) == 20
    assert printed["dnl_peak_lsb"] == pytest.approx(2.0079, abs=1e-4)
    assert printed["inl_peak_lsb"] == pytest.approx(1.5099, abs=1e-4)


def test_command_compares_with_a_swept_file(tmp_path, capsys):
    swept = tmp_path / "swept.dat"
    write_levels(swept, reconstruction.levels(reconstruction.read_count_file(case("swapped_b"), 8)))
    assert reconstruction.main([case("swapped_a"), "--bits", "8", "--levels", str(swept)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["swept_dnl_peak_lsb"] == pytest.approx(0.5, abs=1e-4)
    assert printed["swept_inl_peak_lsb"] == pytest.approx(0.5, abs=1e-4)
    assert printed["dnl_error_lsb"] == pytest.approx(1.0, abs=1e-4)
    assert printed["inl_error_lsb"] == pytest.approx(1.0, abs=1e-4)


def test_command_reads_a_ten_bit_file(tmp_path, capsys):
    swept = tmp_path / "swept.dat"
    write_levels(swept, reconstruction.levels(reconstruction.read_count_file(case("swapped_b", 10), 10)))
    assert reconstruction.main([case("swapped_a", 10), "--bits", "10", "--levels", str(swept)]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["bits"] == 10
    assert len([name for name in printed if name.endswith("_count")]) == 37
    assert printed["t20_count"] == 101
    assert printed["dnl_peak_lsb"] == pytest.approx(0.5, abs=1e-4)
    assert printed["dnl_error_lsb"] == pytest.approx(1.0, abs=1e-4)
    assert printed["inl_error_lsb"] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("arguments", [
    [case("nan"), "--bits", "8"],
    [case("absent"), "--bits", "8"],
    [case("nominal"), "--bits", "10"],
    [case("nominal", 10), "--bits", "8"],
    [case("nominal"), "--bits", "8", "--levels", os.path.join(CASES, "linearity_garbled.dat")],
    [case("nominal"), "--bits", "8", "--levels", os.path.join(CASES, "linearity_absent.dat")],
    [case("nominal", 10), "--bits", "10", "--levels", os.path.join(CASES, "linearity_planted.dat")],
])
def test_command_fails_on_a_bad_file(arguments, capsys):
    assert reconstruction.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("reconstruction: ")


def test_module_exits_non_zero_on_a_bad_file():
    command = [sys.executable, "-m", "serstep.reconstruction"]
    good = subprocess.run(command + [case("nominal"), "--bits", "8"], cwd=ROOT, capture_output=True, text=True)
    bad = subprocess.run(command + [case("bist_error"), "--bits", "8"], cwd=ROOT, capture_output=True, text=True)
    unstated = subprocess.run(command + [case("nominal")], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0
    assert "dnl_peak_lsb = 0.0000" in good.stdout
    assert bad.returncode != 0
    assert "bist_error is set" in bad.stderr
    assert unstated.returncode != 0
