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
    assert merged[0].endswith("n=160 wn=15 nfn=4 wp=1.9 scale=1")
    assert sorted(scales(text)) == [0, 3, 4, 5, 6]
    assert thermo_units(text) == 240


def test_planted_and_switched_segments_stay_apart():
    static = [k for k in range(15) if k not in (0, 14)]
    text, _ = planted_array(ARRAY, {0: 1.0, 14: -0.8, 7: 0.5}, "run0", static)
    found = scales(text)
    assert found[0] == pytest.approx(17 / 16)
    assert found[14] == pytest.approx(15.2 / 16)
    assert found[7] == pytest.approx(16.5 / 16)
    assert "n=192 wn=15 nfn=4 wp=1.9 scale=1" in text
    assert thermo_units(text) == 240


def test_segment_copy_takes_only_the_scale():
    text, _ = planted_array(ARRAY, {0: 1.0}, "run0", [1, 2])
    assert ".subckt serstep_array_segment_run0 vdd vss vbp vbc sel iop ion n=1 wn=3.36 nfn=1 wp=0.42 scale=1\n" in text
    assert "xsegstatic vdd vss vbp vbc t1 iop ion serstep_array_segment_run0 n=32 wn=15 nfn=4 wp=1.9 scale=1\n" in text
    assert "merged" not in text


def test_a_lone_static_segment_is_not_merged():
    text, _ = planted_array(ARRAY, {0: 1.0}, "run0", [0, 1])
    assert "xsegstatic" not in text
    assert len(scales(text)) == 15


def test_static_outside_the_thermometer_fails():
    with pytest.raises(PlantError):
        planted_array(ARRAY, {0: 1.0}, "run0", [3, 15])


# flat form, as scripts/merge_fingers.py writes the extracted array

PORTS = " ".join(["vdd vss vbp vbc"] + [f"t{k}" for k in range(15)] + ["b0 b1 b2 b3 iop ion"])
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"


def flat_array():
    # odd segments are drawn the other way round, and a switch's output side has the smaller area
    lines = [f".subckt serstep_array {PORTS}"]
    segments = [(f"xseg{k}", f"t{k}", 16) for k in range(15)]
    segments += [(f"xsegb{k}", f"b{k}", 1 << k) for k in range(4)]
    devices = []
    for number, (name, select, units) in enumerate(segments):
        src, mid, gp, gn = (f"{name}_{node}" for node in ("src", "mid", "gp", "gn"))
        fingers = f" nf={units}" if units > 1 else ""
        turned = number % 2 == 1
        source = f"{src} vbp vdd" if turned else f"vdd vbp {src}"
        devices.append(f"{source} vdd {PFET} w={4 * units} l=8{fingers} "
                       f"ad={1.16 * units:g} as={1.16 * units:g} pd={8.58 * units:g} ps={8.58 * units:g}")
        devices.append(f"{mid} vbc {src} vdd {PFET}_lvt w={4 * units} l=1{fingers} "
                       f"ad={0.58 * units:g} as={0.65 * units:g} pd={4.29 * units:g} ps={4.83 * units:g}")
        for output, gate in (("iop", gp), ("ion", gn)):
            nodes = f"{mid} {gate} {output}" if turned else f"{output} {gate} {mid}"
            small, large = f"{0.29 * units:g}", f"{0.33 * units:g}"
            areas = f"ad={large} as={small}" if turned else f"ad={small} as={large}"
            devices.append(f"{nodes} vdd {PFET}_lvt w={2 * units} l=0.35{fingers} {areas} pd=2 ps=2")
        for output, gate in ((gp, select), (gn, gp)):
            devices.append(f"{output} {gate} vss vss {NFET} w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42")
            devices.append(f"{output} {gate} vdd vdd {PFET} w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26")
    devices.append(f"vdd vbp vdd vdd {PFET} w=132 l=8 nf=33 ad=38.28 as=465.13681 pd=283.14 ps=3.45782k")
    lines += [f"X{number} {device}" for number, device in enumerate(devices)]
    capacitors = [f"xseg{k}_src xseg{k + 1}_src 1.6e-13" for k in range(14)]
    capacitors += [f"xseg{k}_mid vss 4.4e-15" for k in range(15)] + [f"t{k} vss 2.3e-15" for k in range(15)]
    lines += [f"Cw{number} {capacitor}" for number, capacitor in enumerate(capacitors)]
    return "\n".join(lines + [".ends serstep_array"]) + "\n"


FLAT = flat_array()


def element_lines(text):
    return [line for line in text.splitlines() if line[:1] in ("X", "C")]


def unit_sources(text):
    found = {}
    for line in element_lines(text):
        if not line.startswith("X"):
            continue
        tokens = line.split()
        ends = {tokens[1], tokens[3]} - {"vdd"}
        if tokens[5] == PFET and tokens[2] == "vbp" and len(ends) == 1:
            found[ends.pop()] = dict(token.split("=") for token in tokens[6:])
    return found


def widths(text):
    return {node: float(sizes["w"]) for node, sizes in unit_sources(text).items()}


def test_flat_scale_follows_the_error_and_its_sign():
    text, name = planted_array(FLAT, {0: 1.0, 14: -0.8})
    found = widths(text)
    assert name == "serstep_array_planted"
    assert text.splitlines()[0] == f".subckt serstep_array_planted {PORTS}"
    assert text.rstrip().endswith(".ends serstep_array_planted")
    assert found["xseg0_src"] == pytest.approx(68)
    assert found["xseg14_src"] == pytest.approx(60.8)
    assert found["xseg7_src"] == pytest.approx(64)
    assert found["xsegb3_src"] == pytest.approx(32)


def test_flat_only_the_planted_source_widths_change():
    text, _ = planted_array(FLAT, {3: 0.5, 8: -0.5})
    before, after = element_lines(FLAT), element_lines(text)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert len(changed) == 2
    for old, new in changed:
        assert old.replace("w=64 ", "") == re.sub(r"w=\S+ ", "", new, count=1)
    assert widths(text)["xseg3_src"] == pytest.approx(66)
    assert widths(text)["xseg8_src"] == pytest.approx(62)


def test_flat_static_unplanted_segments_merge_into_one():
    static = [k for k in range(15) if k not in (3, 4, 5, 6)]
    text, name = planted_array(FLAT, {0: 1.0, 5: -0.6}, "run1", static)
    lines = element_lines(text)
    found = widths(text)
    assert name == "serstep_array_run1"
    assert text.splitlines()[0] == f".subckt serstep_array_run1 {PORTS}"
    assert {node for node in found if node.startswith("xseg") and not node.startswith("xsegb")} == {
        "xseg0_src", "xseg1_src", "xseg3_src", "xseg4_src", "xseg5_src", "xseg6_src"}
    assert found["xseg1_src"] == pytest.approx(640)
    assert found["xseg0_src"] == pytest.approx(68)
    assert found["xseg5_src"] == pytest.approx(61.6)
    assert unit_sources(text)["xseg1_src"]["nf"] == "160"
    assert float(unit_sources(text)["xseg1_src"]["ad"]) == pytest.approx(185.6)

    # turned fingers give their source side to the drain
    switch = [line.split() for line in lines if " xseg1_gp iop " in line]
    assert len(switch) == 1
    sizes = dict(token.split("=") for token in switch[0][6:])
    assert switch[0][1] == "xseg1_mid"
    assert float(sizes["w"]) == pytest.approx(320)
    assert float(sizes["ad"]) == pytest.approx(10 * 16 * 0.33)
    assert float(sizes["as"]) == pytest.approx(10 * 16 * 0.29)

    drivers = [line for line in lines if " t1 " in line and line.startswith("X")]
    assert len(drivers) == 2
    assert all("nf=10" in line for line in drivers)
    for k in (2, 7, 8, 9, 10, 11, 12, 13, 14):
        assert not any(re.search(rf"\s(xseg{k}_\w+|t{k})(\s|$)", line) for line in lines)
    assert sum(1 for line in lines if line.startswith("C")) == 44
    assert "Cw7 xseg1_src xseg1_src 1.6e-13" in lines
    assert "* t1 t2 t7 t8 t9 t10 t11 t12 t13 t14 never switch in this run" in text


def test_flat_planted_and_switched_segments_stay_apart():
    static = [k for k in range(15) if k not in (0, 14)]
    text, _ = planted_array(FLAT, {0: 1.0, 14: -0.8, 7: 0.5}, "run0", static)
    found = widths(text)
    assert found["xseg0_src"] == pytest.approx(68)
    assert found["xseg14_src"] == pytest.approx(60.8)
    assert found["xseg7_src"] == pytest.approx(66)
    assert found["xseg1_src"] == pytest.approx(12 * 64)
    thermometer = [width for node, width in found.items() if not node.startswith("xsegb")]
    assert sum(thermometer) == pytest.approx(960 + 0.7 * 4)


def test_flat_lone_static_segment_is_not_merged():
    text, _ = planted_array(FLAT, {0: 1.0}, "run0", [0, 1])
    plain, _ = planted_array(FLAT, {0: 1.0}, "run0")
    assert text == plain
    assert len(widths(text)) == 19


@pytest.mark.parametrize("errors", [{0: 1.0}, {9: 0.5}])
def test_flat_array_without_a_source_line_fails(errors):
    text = "\n".join(line for line in FLAT.splitlines() if " xseg9_src vbp vdd " not in line)
    assert len(text.splitlines()) == len(FLAT.splitlines()) - 1
    with pytest.raises(PlantError):
        planted_array(text, errors)


def test_flat_doubled_source_line_fails():
    source = FLAT.splitlines()[1]
    assert source.startswith("X0 vdd vbp xseg0_src ")
    text = FLAT.replace(source, source + "\nX999" + source[2:])
    with pytest.raises(PlantError):
        planted_array(text, {0: 1.0})
