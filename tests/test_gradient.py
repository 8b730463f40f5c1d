import re
from pathlib import Path

import pytest

from serstep import gradient, linearity
from serstep.gradient import PlacementError
from serstep.planted import PlantError

ROOT = Path(__file__).resolve().parent.parent
TABLE = (ROOT / "tests/cases/gradient_placement.csv").read_text()
ARRAY = (ROOT / "cells/serstep_array.spice").read_text()
SWEEP = (ROOT / "benches/dac_sweep.sp").read_text()


def edited(change):
    lines = TABLE.splitlines()
    return "\n".join(change(lines)) + "\n"


def test_case_table_is_a_point_symmetric_square():
    placement = gradient.read_placement(TABLE)
    assert len(placement) == 256
    for (row, column), group in placement.items():
        mirror = placement[(15 - row, 15 - column)]
        assert mirror == group or {mirror, group} == {"b0", "spare"}


def test_case_table_holds_every_case_in_the_model():
    placement = gradient.read_placement(TABLE)
    for case in gradient.CASES:
        assert gradient.model_inl(placement, case) < 0.005


@pytest.mark.parametrize("sign, size", [(1, -0.3371), (-1, 0.3405)])
def test_rows_on_the_rowwise_placement_bow_by_hand(sign, size):
    # row r carries units of 1 + g r with g = 0.01 / 15, segment k sits in row k and the
    # binary units in row 15, so code 128 is 128 + 448 g and full scale 255 + 1905 g
    g = sign * 0.01 / 15
    expected = (128 + 448 * g) * 255 / (255 + 1905 * g) - 128
    levels = gradient.model_levels(gradient.rowwise(), gradient.case_field("rows", sign))
    _, inl = linearity.dnl_inl(levels)
    assert expected == pytest.approx(size, abs=1e-4)
    assert inl[128] == pytest.approx(expected, rel=1e-9)
    assert linearity.peak(inl) == pytest.approx(expected, rel=1e-9)
    assert gradient.inl_magnitude(levels) == pytest.approx(abs(expected), rel=1e-9)


def test_inl_magnitude_takes_either_sign():
    def levels(bumps):
        return [code + bumps.get(code, 0.0) for code in range(256)]

    assert gradient.inl_magnitude(levels({40: 0.02, 200: -0.03})) == pytest.approx(0.03)
    assert gradient.inl_magnitude(levels({40: -0.02, 200: 0.03})) == pytest.approx(0.03)
    assert gradient.inl_magnitude(levels({40: 0.03, 200: -0.02})) == pytest.approx(0.03)
    assert gradient.inl_magnitude(levels({40: -0.03, 200: 0.02})) == pytest.approx(0.03)


def test_worst_case_takes_either_sign():
    assert gradient.worst({"saddle": 0.02, "bowl": -0.03}) == ("bowl", 0.03)
    assert gradient.worst({"saddle": -0.02, "bowl": 0.03}) == ("bowl", 0.03)
    assert gradient.worst({"saddle": -0.03, "bowl": 0.02}) == ("saddle", 0.03)
    assert gradient.worst({"saddle": 0.03, "bowl": -0.02}) == ("saddle", 0.03)


def test_fields_at_the_corners():
    assert gradient.field_pct("saddle", 0, 0) == pytest.approx(0.5)
    assert gradient.field_pct("saddle", 0, 15) == pytest.approx(-0.5)
    assert gradient.field_pct("hotspot", 0, 0) == pytest.approx(1.0)
    assert gradient.field_pct("hotspot", 15, 15) == pytest.approx(0.0)
    assert gradient.field_pct("hotspot", 0, 15) == pytest.approx((1 - 2 ** -0.5) ** 2)
    assert gradient.field_pct("rows", 15, 3) - gradient.field_pct("rows", 0, 3) == pytest.approx(1.0)
    assert gradient.field_pct("diagonal", 15, 15) - gradient.field_pct("diagonal", 0, 0) == pytest.approx(1.0)
    assert gradient.field_pct("diagonal", 0, 15) == pytest.approx(0.5)
    assert gradient.field_pct("bowl", 15, 0) == pytest.approx(1.0)


def test_rowwise_placement_counts():
    placement = gradient.rowwise()
    assert len(placement) == 256
    for group, units in gradient.UNITS.items():
        assert sum(1 for name in placement.values() if name == group) == units
    assert [placement[(15, column)] for column in (0, 7, 8, 15)] == ["b0", "b3", "b3", "spare"]


def test_table_round_trip():
    placement = gradient.read_placement(TABLE)
    assert gradient.read_placement(gradient.placement_text(placement)) == placement


@pytest.mark.parametrize("change", [
    lambda lines: lines[1:],
    lambda lines: ["group;row;column"] + lines[1:],
    lambda lines: lines[:-1],
    lambda lines: lines + [lines[1]],
    lambda lines: lines[:5] + ["t3,7"] + lines[6:],
    lambda lines: lines[:5] + ["t3,seven,2"] + lines[6:],
    lambda lines: lines[:5] + ["t15,0,4"] + lines[6:],
    lambda lines: lines[:5] + ["t3,16,4"] + lines[6:],
    lambda lines: lines[:5] + ["t3,-1,4"] + lines[6:],
    lambda lines: lines[:5] + [""] + lines[5:],
], ids=["no header", "wrong header", "unit missing", "line repeated", "short line", "not a number",
        "unknown group", "row outside", "negative row", "blank line"])
def test_garbled_table_fails(change):
    with pytest.raises(PlacementError):
        gradient.read_placement(edited(change))


def test_unit_twice_fails():
    # b0 given up to t0: t0 then holds 17 units and b0 none
    def change(lines):
        return [line.replace("b0,", "t0,") for line in lines]
    with pytest.raises(PlacementError, match="units"):
        gradient.read_placement(edited(change))


def test_position_twice_fails():
    def change(lines):
        row, column = lines[2].split(",")[1:]
        return lines[:1] + [lines[1].split(",")[0] + f",{row},{column}"] + lines[2:]
    with pytest.raises(PlacementError, match="twice"):
        gradient.read_placement(edited(change))


def test_group_twice_in_a_column_fails():
    # two units of a row change places: every count holds, the columns do not
    def change(lines):
        lines = list(lines)
        first, second = lines[1].split(","), lines[2].split(",")
        lines[1] = ",".join([second[0]] + first[1:])
        lines[2] = ",".join([first[0]] + second[1:])
        return lines
    with pytest.raises(PlacementError, match="every row and every column"):
        gradient.read_placement(edited(change))


def test_unit_copy_has_every_unit():
    text = gradient.units_array(ARRAY)
    units = [line.split() for line in text.splitlines() if line.startswith("xunit_")]
    assert len(units) == 255
    assert {words[1] for words in units} == {f"src_{group}" for group in gradient.UNITS if group != "spare"}
    assert all(words[2] == "gate_" + words[0][len("xunit_"):] for words in units)
    assert len([line for line in text.splitlines() if line.startswith("vgate_")]) == 255
    assert len([line for line in text.splitlines() if line.startswith("xdummy ")]) == 1
    assert not re.search(r"^xsrc ", text, re.MULTILINE)
    assert text.count(f".subckt {gradient.ARRAY} ") == 1
    assert text.count(f".subckt {gradient.SEGMENT} vdd vss vbp vbc sel iop ion src ") == 1


def test_unit_sizes_follow_the_schematic():
    source = [line for line in ARRAY.splitlines() if line.startswith("xsrc ")][0]
    length = re.search(r"\bl=(\S+)", source).group(1)
    changed = ARRAY.replace(source, source.replace(f"l={length}", "l=6.5"))
    unit = [line for line in gradient.units_array(changed).splitlines() if line.startswith("xunit_t0_0 ")][0]
    assert " l=6.5 " in unit and "w={4*1}" in unit and "nf={1}" in unit


@pytest.mark.parametrize("old, new", [
    ("xsrc src vbp", "xmain src vbp"),
    ("xsrc src vbp", "xsrc src vbpx"),
    ("xsegb2 vdd", "* xsegb2 vdd"),
    ("serstep_array_segment n=16", "serstep_array_segment m=16"),
])
def test_unit_copy_of_an_unexpected_array_fails(old, new):
    assert old in ARRAY
    with pytest.raises(PlantError):
        gradient.units_array(ARRAY.replace(old, new, 1))


def test_bench_circuit_takes_the_sweep_deck():
    circuit, options = gradient.bench_circuit(SWEEP)
    assert ".include" not in circuit
    assert re.search(rf"^xarray .* {gradient.ARRAY}$", circuit, re.MULTILINE)
    assert "vcode code 0 0" in circuit and "xout vdd 0 iop ion tm outp outn iin serstep_out" in circuit
    assert options.split()[:3] == ["option", "noopiter", "klu"] and "reltol=1e-4" in options


def test_sweep_analysis_gives_every_unit_in_volts():
    shifts = gradient.unit_fields(gradient.read_placement(TABLE), gradient.case_field("saddle"))
    lines = gradient.sweep_analysis([("drawn_saddle", {unit: 2 * pct for unit, pct in shifts.items()})])
    alters = [line for line in lines if line.startswith("alter ")]
    assert len(alters) == 255
    corner = gradient.units_of(gradient.read_placement(TABLE))["t9"].index((0, 0))
    assert f"alter v.xarray.vgate_t9_{corner} dc = 1.000000e-03" in alters
    assert lines[-7] == "foreach code 0 1 2 4 8 " + " ".join(str(16 * k) for k in range(1, 16)) + " 255"
    assert lines[-2:] == ["  wrdata drawn_saddle_points.dat code v(outp) iout", "end"]
