import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "merge_fingers.py"
CASES = Path(__file__).resolve().parent / "cases"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                          capture_output=True, text=True)


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].startswith("X") or "fet" not in line:
            continue
        params = dict(token.split("=") for token in tokens[6:])
        found[tokens[0]] = {
            "nodes": tokens[1:5],
            "model": tokens[5],
            **{key: float(value) for key, value in params.items()},
        }
    return found


@pytest.fixture
def merged(tmp_path):
    target = tmp_path / "merged.spice"
    result = run(CASES / "merge_fingers.spice", target)
    assert result.returncode == 0, result.stderr
    return target


def test_three_fingers_both_ways(merged):
    found = devices(merged)
    device = found["X1"]
    assert device["nodes"] == ["a", "g", "b", "vss"]
    assert device["nf"] == 3
    assert device["w"] == pytest.approx(6.0, rel=1e-6)
    assert device["l"] == pytest.approx(0.5, rel=1e-6)

    # a's side of X2 is its source
    assert device["ad"] == pytest.approx(7.0, rel=1e-6)
    assert device["as"] == pytest.approx(0.7, rel=1e-6)
    assert device["pd"] == pytest.approx(35.0, rel=1e-6)
    assert device["ps"] == pytest.approx(3.5, rel=1e-6)
    assert "X2" not in found and "X3" not in found


def test_unlike_fingers_stay_apart(merged):
    found = devices(merged)
    for name, width, length in (("X4", 2.0, 0.5), ("X5", 2.0, 1.0), ("X6", 3.0, 0.5)):
        assert name in found
        assert found[name]["w"] == pytest.approx(width)
        assert found[name]["l"] == pytest.approx(length)
        assert "nf" not in found[name]
        assert found[name]["ad"] == pytest.approx(1.0)
    assert found["X4"]["nodes"][1] == "h"


def test_shorted_dummies_dropped(merged):
    found = devices(merged)
    assert "X7" not in found and "X8" not in found
    assert len(found) == 4


def test_capacitors_and_ports_kept(merged):
    text = merged.read_text().splitlines()
    assert ".subckt cell vdd vss a b g h" in text
    assert "X9 g vss sky130_fd_pr__cap_mim_m3_1 l=16 w=16" in text
    assert "Cw0 a b 1.5e-15" in text
    assert "Cw1 g vss 2.25e-14" in text
    assert text[-1] == ".ends cell"


def test_scale_suffixes_read(tmp_path):
    target = tmp_path / "merged.spice"
    result = run(CASES / "merge_suffix.spice", target)
    assert result.returncode == 0, result.stderr
    found = devices(target)
    assert list(found) == ["X1"]
    device = found["X1"]
    assert device["nf"] == 3
    assert device["w"] == pytest.approx(12.0, rel=1e-6)

    # X2 is turned round, so its drain side joins the source sum
    assert device["as"] == pytest.approx(465.13681 + 1.16 + 1.16, rel=1e-6)
    assert device["ps"] == pytest.approx(3457.82 + 8.58 + 8.58, rel=1e-6)
    assert device["ad"] == pytest.approx(1.16 * 3, rel=1e-6)


@pytest.mark.parametrize("case, message", [
    ("merge_bad_suffix.spice", "is not a number"),
    ("merge_garbled.spice", "can't read"),
    ("merge_truncated.spice", "can't read"),
    ("merge_no_ps.spice", "has no ps"),
    ("merge_no_ends.spice", "no .ends"),
])
def test_bad_input_fails(tmp_path, case, message):
    target = tmp_path / "merged.spice"
    result = run(CASES / case, target)
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()


def test_empty_or_missing_input_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("\n")
    target = tmp_path / "merged.spice"
    result = run(empty, target)
    assert result.returncode != 0 and "empty" in result.stderr
    result = run(tmp_path / "absent.spice", target)
    assert result.returncode != 0 and "does not exist" in result.stderr
    assert not target.exists()
