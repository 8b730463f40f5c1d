import re
from pathlib import Path

import pytest

from serstep.planted import PlantError, planted_array, planted_core, read_pattern

ROOT = Path(__file__).resolve().parent.parent
ARRAY = (ROOT / "cells/serstep_array.spice").read_text()
CORE = (ROOT / "cells/serstep_core.spice").read_text()


def scales(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^xseg(\d+) .* scale=(\S+)$", line)
        if match:
            found[int(match.group(1))] = float(match.group(2))
    return found


def test_case_file_plants_both_signs_at_both_ends():
    errors = read_pattern((ROOT / "tests/cases/thermo_planted.txt").read_text())
    assert 0 in errors and 14 in errors
    assert min(errors.values()) <= -0.5 and max(errors.values()) >= 0.5
    assert all(0.5 <= abs(error) <= 1.0 for error in errors.values())
    assert len(errors) >= 4


def test_scale_follows_the_error_and_its_sign():
    text, name = planted_array(ARRAY, {0: 1.0, 14: -0.8})
    found = scales(text)
    assert name == "serstep_array_planted"
    assert found[0] == pytest.approx(17 / 16)
    assert found[14] == pytest.approx(15.2 / 16)
    assert found[7] == pytest.approx(1.0)
    assert len(found) == 15


def test_order_of_the_pattern_does_not_matter():
    first = read_pattern("t3 -0.5\nt9 +0.7\n")
    second = read_pattern("t9 +0.7\nt3 -0.5\n")
    assert first == second == {3: -0.5, 9: 0.7}
    assert scales(planted_array(ARRAY, first)[0])[3] == pytest.approx(15.5 / 16)


def test_only_the_source_width_is_scaled():
    text, _ = planted_array(ARRAY, {2: 0.5})
    source = [line for line in text.splitlines() if line.startswith("xsrc ")]
    cascode = [line for line in text.splitlines() if line.startswith("xcas ")]
    assert len(source) == 1 and "w={4*n*scale}" in source[0]
    assert "scale" not in cascode[0]


def test_core_takes_the_planted_array():
    text, name = planted_core(CORE, "serstep_array_planted")
    assert name == "serstep_core_planted"
    assert " serstep_array_planted" in text
    assert not re.search(r"\sserstep_array\s*$", text, re.MULTILINE)


@pytest.mark.parametrize("text", [
    "",
    "# comment only\n",
    "t15 +0.5\n",
    "t3 0.5\nt3 -0.5\n",
    "t3 half\n",
    "b0 +0.5\n",
    "t3 +0.5 extra\n",
    "t3 nan\n",
    "t3 +16\n",
])
def test_bad_pattern_fails(text):
    with pytest.raises(PlantError):
        read_pattern(text)


def test_array_without_the_source_line_fails():
    with pytest.raises(PlantError):
        planted_array(ARRAY.replace("w={4*n} l=8", "w={n*4} l=8"), {0: 1.0})
    with pytest.raises(PlantError):
        planted_array(ARRAY.replace(".subckt serstep_array_segment", ".subckt other_segment"), {0: 1.0})


def test_core_without_the_array_fails():
    with pytest.raises(PlantError):
        planted_core(CORE.replace("serstep_array", "other_array"), "serstep_array_planted")


def thermo_units(text):
    units = 0
    for line in text.splitlines():
        match = re.match(r"^xseg(\d+|static) .* n=(\d+)", line)
        if match:
            units += int(match.group(2))
    return units


def test_static_unplanted_segments_merge_into_one():
    static = [k for k in range(15) if k not in (3, 4, 5, 6)]
    text, name = planted_array(ARRAY, {0: 1.0, 5: -0.6}, "run1", static)
    merged = [line for line in text.splitlines() if line.startswith("xsegstatic ")]
    assert name == "serstep_array_run1"
    assert len(merged) == 1
    assert merged[0].endswith("n=160 scale=1 merged=10")
    assert sorted(scales(text)) == [0, 3, 4, 5, 6]
    assert thermo_units(text) == 240


def test_planted_and_switched_segments_stay_apart():
    static = [k for k in range(15) if k not in (0, 14)]
    text, _ = planted_array(ARRAY, {0: 1.0, 14: -0.8, 7: 0.5}, "run0", static)
    found = scales(text)
    assert found[0] == pytest.approx(17 / 16)
    assert found[14] == pytest.approx(15.2 / 16)
    assert found[7] == pytest.approx(16.5 / 16)
    assert "n=192 scale=1 merged=12" in text
    assert thermo_units(text) == 240


def test_mid_wire_follows_the_merged_count():
    text, _ = planted_array(ARRAY, {0: 1.0}, "run0", [1, 2])
    assert "cmid mid vss {2e-15*merged+0.5e-15*n}" in text
    assert "n=1 scale=1 merged=1" in text
    assert "n=32 scale=1 merged=2" in text


def test_a_lone_static_segment_is_not_merged():
    text, _ = planted_array(ARRAY, {0: 1.0}, "run0", [0, 1])
    assert "xsegstatic" not in text
    assert len(scales(text)) == 15


def test_static_outside_the_thermometer_fails():
    with pytest.raises(PlantError):
        planted_array(ARRAY, {0: 1.0}, "run0", [3, 15])
