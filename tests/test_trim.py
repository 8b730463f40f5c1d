import math

import pytest

from serstep import trim


def linear(start, step):
    return lambda code: start + step * code


def test_known_code_from_low_reference():
    code, log = trim.search(linear(230.0, 1.1), 255.0)
    assert code == 23
    assert log[0][0] == 16
    assert len(log) <= 7


def test_lower_neighbour_when_nearer():
    code, _ = trim.search(linear(230.0, 1.1), 254.5)
    assert code == 22


def test_known_code_from_high_reference():
    code, log = trim.search(linear(248.6, 0.45), 255.0)
    assert code == 14
    assert log[0] == (16, pytest.approx(255.8))


def test_range_ends():
    assert trim.search(linear(255.0, 1.0), 255.0)[0] == 0
    assert trim.search(linear(224.0, 1.0), 255.0)[0] == 31


def test_target_outside_range_fails():
    with pytest.raises(trim.TrimError):
        trim.search(linear(256.0, 1.0), 255.0)
    with pytest.raises(trim.TrimError):
        trim.search(linear(200.0, 1.0), 255.0)


def test_non_finite_measurement_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: math.nan, 255.0)


def test_measures_each_code_once():
    calls = []

    def measure(code):
        calls.append(code)
        return 240.0 + code

    code, log = trim.search(measure, 255.0)
    assert code == 15
    assert len(calls) == len(set(calls)) == len(log)


class FakeSession:
    """Stands in for an ngspice session: full scale follows the trim pins, the reference and the temperature."""

    def __init__(self, unit_ua, drift_per_c=0.0):
        self.unit_ua = unit_ua
        self.drift_per_c = drift_per_c
        self.iref_ua = None
        self.temp = 27.0
        self.pins = [0.0] * trim.BITS
        self.closed = None

    def run(self, *commands):
        for command in commands:
            words = command.split()
            if words[:2] == ["alter", "iref"]:
                self.iref_ua = float(words[-1].rstrip("u"))
            elif words[0] == "alter" and words[1].startswith("vtrim"):
                self.pins[int(words[1][5:])] = float(words[-1])
            elif command.startswith("option temp="):
                self.temp = float(command.split("=")[1])
        return []

    def value(self, expression, *commands):
        self.run(*commands)
        code = sum(1 << bit for bit, level in enumerate(self.pins) if level > 0)
        scale = (0.845 + 0.01 * code) * (1 + self.drift_per_c * (self.temp - 27))
        return 1e-6 * self.unit_ua * 1023 * self.iref_ua / 10 * scale / 1.005

    def close(self, log=None):
        self.closed = log


def bench(tmp_path, session, temp=27, target=255.75):
    environment = {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": str(temp)}

    def start(path, folder):
        session.iref_ua = 10.0
        return session

    names = trim.circuit("test", "ref_x", "array_x", 3)
    printed = trim.run_bench(names, target, 10.0, environment, start)
    figures = {}
    for line in printed:
        name, _, value = line.partition(" = ")
        if value:
            figures.setdefault(name, []).append(float(value))
    return figures


def expected_pct(iref_ua, code, unit=0.99):
    return 100 * (iref_ua / 10 * unit * (0.845 + 0.01 * code) / 1.005 - 1)


def test_bench_finds_the_code_of_each_reference(tmp_path):
    # a unit 1 % low: the reset code reads -1 %, and the search takes codes 17, 31 and 6
    figures = bench(tmp_path, FakeSession(0.2475))
    assert figures["trim_code"] == [17]
    assert figures["pretrim_error_pct"][0] == pytest.approx(-1.0, abs=1e-6)
    assert figures["fs_error_pct"][0] == pytest.approx(expected_pct(10, 17), abs=1e-3)
    assert figures["fs_error_offref_pct"] == pytest.approx([expected_pct(8.8, 31), expected_pct(11.2, 6)], abs=1e-3)
    deck = (tmp_path / "trim_session.sp").read_text()
    assert ".include h.spice\n.include n.spice\n" in deck
    assert "iref vdd iref 10.0u" in deck and "vdd vdd 0 {vdd}" in deck
    assert "en vbp vbc ref_x\nxarray vdd 0 vbp vbc high high high iopa iona array_x\n" in deck
    log = (tmp_path / "trim.log").read_text()
    assert [line for line in log.splitlines() if line.startswith("code")] == ["code 17", "code 31", "code 6"]


def test_bench_reads_full_scale_at_the_row_temperature(tmp_path):
    cold = bench(tmp_path, FakeSession(0.25, drift_per_c=1e-4), temp=-40)
    hot = bench(tmp_path, FakeSession(0.25, drift_per_c=1e-4), temp=85)
    assert cold["trim_code"] == hot["trim_code"]
    assert cold["fs_error_pct"][0] - hot["fs_error_pct"][0] == pytest.approx(-100 * 125e-4 * 1.0, rel=0.02)
    assert cold["pretrim_error_pct"] == hot["pretrim_error_pct"]


def test_bench_fails_on_a_missing_environment(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.run_bench(trim.circuit("test", "r", "a", 1), 255.75, 10.0, {"SIGNOFF_DIR": str(tmp_path)},
                       lambda path, folder: None)


def test_bench_closes_its_session_when_the_search_fails(tmp_path):
    session = FakeSession(0.2)
    with pytest.raises(trim.TrimError):
        bench(tmp_path, session)
    assert session.closed.endswith("ngspice_session.log")
