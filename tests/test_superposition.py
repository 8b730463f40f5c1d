import math

import pytest

from serstep import superposition

RESISTANCE = 2000.0
COEFFICIENT = 0.02  # per volt, larger than the kit's resistor so a linear map would show


def load(current):
    # v = r i (1 + a v), solved for v
    return (1 - math.sqrt(1 - 4 * COEFFICIENT * RESISTANCE * current)) / (2 * COEFFICIENT)


def array(binary_bits, thermo_segments, errors):
    """Segment currents in A with the listed errors, in units, added."""
    unit = 1e-6
    binary = [(1 << bit) * unit for bit in range(binary_bits)]
    thermo = [(1 << binary_bits) * unit] * thermo_segments
    for name, error in errors.items():
        if name.startswith("b"):
            binary[int(name[1:])] += error * unit
        else:
            thermo[int(name[1:])] += error * unit
    return binary, thermo


def exact_current(code, binary, thermo, binary_bits):
    current = 3e-9 + sum(thermo[:code >> binary_bits])
    return current + sum(binary[bit] for bit in range(binary_bits) if code >> bit & 1)


def points_of(binary_bits, thermo_segments, errors, full_scale_shift=0.0):
    binary, thermo = array(binary_bits, thermo_segments, errors)
    points = {}
    for code in superposition.solved_codes(binary_bits, thermo_segments):
        current = exact_current(code, binary, thermo, binary_bits)
        if code == superposition.solved_codes(binary_bits, thermo_segments)[-1]:
            current += full_scale_shift
        points[code] = (load(current), current)
    return points, binary, thermo


def write_table(path, points, lines=None):
    rows = [f"1.8 {code} {voltage:.12e} {current:.12e}" for code, (voltage, current) in sorted(points.items())]
    path.write_text("\n".join(rows if lines is None else lines(rows)) + "\n")


def test_solved_codes():
    assert superposition.solved_codes(4, 15) == [0, 1, 2, 4, 8] + [16 * k for k in range(1, 16)] + [255]
    ten = superposition.solved_codes(5, 31)
    assert ten[:6] == [0, 1, 2, 4, 8, 16] and ten[6:-1] == [32 * k for k in range(1, 32)] and ten[-1] == 1023


def test_rebuilt_curve_matches_every_code():
    for bits, segments in ((4, 15), (5, 31)):
        errors = {"t3": 0.7, "t9": -0.45, "b1": -0.12, f"b{bits - 1}": 0.3}
        points, binary, thermo = points_of(bits, segments, errors)
        voltages, currents, departure = superposition.rebuild(points, bits, segments)
        assert len(voltages) == (segments + 1) << bits
        assert departure == pytest.approx(0.0, abs=1e-9)
        for code in range(len(voltages)):
            current = exact_current(code, binary, thermo, bits)
            assert currents[code] == pytest.approx(current, rel=1e-12, abs=1e-18)
            # within a thousandth of a 1 uA step at 2 kOhm
            assert voltages[code] == pytest.approx(load(current), abs=2e-6)


def test_major_carry_step_keeps_its_sign_and_size():
    for shift, expected in ((0.5, 1.5), (-0.5, 0.5)):
        points, _, _ = points_of(4, 15, {"t8": shift})
        _, currents, _ = superposition.rebuild(points, 4, 15)
        assert (currents[144] - currents[143]) / 1e-6 == pytest.approx(expected, abs=1e-9)


def test_departure_sign_and_limit():
    for shift in (0.02e-6, -0.02e-6):
        points, _, _ = points_of(4, 15, {}, full_scale_shift=shift)
        _, _, departure = superposition.rebuild(points, 4, 15)
        assert departure == pytest.approx(shift / 1e-6, rel=1e-3)
    points, _, _ = points_of(4, 15, {}, full_scale_shift=0.1e-6)
    with pytest.raises(superposition.PointError):
        superposition.rebuild(points, 4, 15)


def test_table_round_trip(tmp_path):
    points, _, _ = points_of(5, 31, {"t30": 0.2})
    path = tmp_path / "dac_points.dat"
    write_table(path, points)
    read = superposition.read_points(path, 5, 31)
    assert sorted(read) == superposition.solved_codes(5, 31)
    for code, (voltage, current) in points.items():
        assert read[code][0] == pytest.approx(voltage, rel=1e-12)
        assert read[code][1] == pytest.approx(current, rel=1e-12)


@pytest.mark.parametrize("damage", [
    lambda rows: rows[:-1],
    lambda rows: rows + rows[-1:],
    lambda rows: rows[:3] + [rows[4], rows[3]] + rows[5:],
    lambda rows: rows[:2] + [rows[2].replace("e-", "x-", 1)] + rows[3:],
    lambda rows: rows[:2] + [rows[2] + " 0.0"] + rows[3:],
    lambda rows: rows[:2] + [" ".join(rows[2].split()[:3] + ["nan"])] + rows[3:],
])
def test_damaged_table_fails(tmp_path, damage):
    points, _, _ = points_of(4, 15, {})
    path = tmp_path / "dac_points.dat"
    write_table(path, points, damage)
    with pytest.raises(superposition.PointError):
        superposition.read_points(path, 4, 15)


def test_missing_table_fails(tmp_path):
    with pytest.raises(superposition.PointError):
        superposition.read_points(tmp_path / "absent.dat", 4, 15)


def test_current_outside_the_solved_range_fails():
    points, _, _ = points_of(4, 15, {})
    top = max(current for _, current in points.values())
    with pytest.raises(superposition.PointError):
        superposition.load_voltages(points, [top * 1.01], margin=0.0)
