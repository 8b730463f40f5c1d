import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sweep_check  # noqa: E402
from serstep import linearity  # noqa: E402

CODES = 64
LSB = 2e-3

DECK = """Title of the deck
.include $ROOT/cells/a.spice
* supply
vdd vdd 0 {vdd}
r1 vdd out 2k  $ load

.control
op
.endc
.end
"""


def write_curve(path, bumps=()):
    levels = [code * LSB for code in range(CODES)]
    for code, size in bumps:
        levels[code] += size * LSB
    path.write_text("code outp iout\n" + "".join(f"{code} {level:.9e} 0\n" for code, level in enumerate(levels)))
    return path


def test_both_versions_sweep_the_circuit_of_their_operating_point_deck():
    for _, points, full, _, _ in sweep_check.VERSIONS.values():
        assert sweep_check.circuit_lines((ROOT / points).read_text()) == \
            sweep_check.circuit_lines((ROOT / full).read_text())


def test_a_changed_device_is_a_different_circuit():
    changed = DECK.replace("2k", "2.2k")
    assert sweep_check.circuit_lines(DECK) != sweep_check.circuit_lines(changed)
    assert sweep_check.circuit_lines(DECK) == sweep_check.circuit_lines(DECK.replace("* supply", "* source"))


def test_swept_deck_keeps_the_run_header_and_takes_the_sweep():
    run = ".option seed=7\n" + DECK
    full = DECK.replace("op\n", "dc vcode 0 63 1\n")
    deck = sweep_check.swept_deck(run, full)
    assert deck.startswith(".option seed=7\nTitle of the deck\n")
    assert "dc vcode 0 63 1" in deck and "\nop\n" not in deck
    assert deck.count(".control") == 1


def test_a_deck_without_control_fails():
    with pytest.raises(sweep_check.CheckError):
        sweep_check.swept_deck(DECK, "Title\nr1 a 0 1k\n.end\n")
    with pytest.raises(sweep_check.CheckError):
        sweep_check.circuit_lines("Title\nr1 a 0 1k\n.end\n")


def test_differences_find_the_larger_bump_in_either_curve(tmp_path):
    plain = write_curve(tmp_path / "plain.dat")
    bumped = write_curve(tmp_path / "bumped.dat", [(10, 0.03), (40, -0.012)])
    dnl, inl = sweep_check.differences(plain, bumped, CODES)
    assert dnl == pytest.approx(0.03, abs=1e-6)
    assert inl == pytest.approx(0.03, abs=1e-6)
    assert sweep_check.differences(bumped, plain, CODES) == pytest.approx((dnl, inl), abs=1e-9)

    swapped = write_curve(tmp_path / "swapped.dat", [(10, -0.012), (40, 0.03)])
    assert sweep_check.differences(plain, swapped, CODES) == pytest.approx((0.03, 0.03), abs=1e-6)


def test_a_short_or_garbled_curve_fails(tmp_path):
    plain = write_curve(tmp_path / "plain.dat")
    short = tmp_path / "short.dat"
    short.write_text("".join(plain.read_text().splitlines(keepends=True)[:-1]))
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(plain.read_text().replace("\n20 ", "\n20 x"))
    for damaged in (short, garbled):
        with pytest.raises(linearity.CurveError):
            sweep_check.differences(damaged, plain, CODES)
