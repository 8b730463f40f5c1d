from pathlib import Path

import numpy as np
import pytest

from serstep import linearity, model, reconstruction

CASES = Path(__file__).resolve().parent / "cases"
ARRAY = CASES / "model10_array.params"
SELFTEST = CASES / "model10_selftest.params"
CYCLES = 4


def parameters(path):
    return {name: float(value) for name, value in (line.split() for line in path.read_text().splitlines())}


def written(folder, name, values):
    path = Path(folder) / name
    model.write_parameters(path, values)
    return path


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model10"), bits=10, cycles=CYCLES)


def run(folder, vvp, array=None, selftest=None, seed=1):
    Path(folder).mkdir(parents=True, exist_ok=True)
    array_file = written(folder, "array.params", array or parameters(ARRAY))
    selftest_file = written(folder, "selftest.params", selftest or parameters(SELFTEST))
    paths = model.run_sequence(folder, vvp, array_file, selftest_file, 16, "model, hand-written parameters",
                               noise_seed=seed)
    return reconstruction.read_count_file(paths["counts"], 10), paths


def quiet():
    selftest = parameters(SELFTEST)
    selftest["noise_ua"] = 0.0
    return selftest


# ico edges placed from the phase, no noise

def test_unquantised_step_follows_the_ico_curve(tmp_path, vvp):
    # frequency 18 + 3.3 (i - 4) - 0.1 (i - 4)^2 MHz; base at 3.984 uA and a thermometer step at 4.984 uA
    # against 4 uA in the down gate, over 4 us gates
    result, paths = run(tmp_path, vvp, selftest=quiet())
    gates = model.gate_phases(paths["phases"])
    assert len(gates) == 2 * CYCLES * 37
    per_cycle = [sum(gates[2 * (m * CYCLES + c) + 1] - gates[2 * (m * CYCLES + c)] for c in range(CYCLES)) / CYCLES
                 for m in range(37)]
    base = 4 * (3.3 * -0.016 - 0.1 * 0.016 ** 2)
    thermometer = 4 * (3.3 * 0.984 - 0.1 * 0.984 ** 2)
    assert per_cycle[0] == pytest.approx(base, abs=2e-3)
    for measurement in range(6, 37):
        assert per_cycle[measurement] == pytest.approx(thermometer, abs=2e-3)
    assert result.bits == 10 and result.cycles == CYCLES and result.bist_error == 0


def test_non_monotonic_segment_is_read(tmp_path, vvp):
    # t10 carries 30 LSB in place of 32, so the code 351 to 352 step falls by an LSB
    array = parameters(ARRAY)
    array["t10_ua"] = 7.5
    result, paths = run(tmp_path, vvp, array=array, selftest=quiet())
    dnl, _ = reconstruction.estimate(result)
    swept_dnl, swept_inl = linearity.dnl_inl(linearity.read_curve(paths["levels"], codes=1024), 1024)
    assert swept_dnl[351] == pytest.approx(-1023 / 1021 - 1, abs=1e-6)
    assert dnl[351] == pytest.approx(swept_dnl[351], abs=0.1)
    assert abs(linearity.peak(dnl)) == pytest.approx(abs(dnl[351]))


def test_noise_spreads_the_counts_as_its_rms(tmp_path, vvp):
    # one LSB rms a cycle at the input sums to two LSB rms over four cycles, half an LSB of the measurement
    selftest = parameters(SELFTEST)
    selftest["noise_ua"] = 0.25
    result, _ = run(tmp_path, vvp, selftest=selftest, seed=5)
    steps = np.array([result.counts[f"t{k}"] for k in range(31)], dtype=float)
    counts_per_lsb = 4 * (3.3 * 0.984 - 0.1 * 0.984 ** 2) * CYCLES
    assert np.std(steps) / counts_per_lsb == pytest.approx(1 / np.sqrt(CYCLES), rel=0.35)


def test_noise_follows_its_seed(tmp_path, vvp):
    first, _ = run(tmp_path / "a", vvp, seed=3)
    again, _ = run(tmp_path / "b", vvp, seed=3)
    other, _ = run(tmp_path / "c", vvp, seed=4)
    assert first.counts == again.counts
    assert first.counts != other.counts


def test_missing_noise_parameter_fails(tmp_path, vvp):
    selftest = parameters(SELFTEST)
    del selftest["noise_ua"]
    with pytest.raises(model.ModelError, match="noise_ua"):
        run(tmp_path, vvp, selftest=selftest)


def test_short_array_file_fails(tmp_path, vvp):
    array = parameters(ARRAY)
    del array["b4_ua"]
    with pytest.raises(model.ModelError, match="b4_ua"):
        run(tmp_path, vvp, array=array)


def test_eight_bit_logic_takes_no_cycles(tmp_path):
    with pytest.raises(model.ModelError):
        model.compile_model(tmp_path, bits=8, cycles=16)


def test_standing_spread_moves_the_down_gates_as_its_sigma(tmp_path, vvp):
    # the down gate of a 4 us gate runs at 18 + 3.3 o - 0.1 o^2 MHz for a standing offset o in uA
    selftest = quiet()
    selftest["standing_sigma_ua"] = 0.5
    offsets = []
    for seed in range(1, 13):
        _, paths = run(tmp_path / str(seed), vvp, selftest=selftest, seed=seed)
        down = np.mean(model.gate_phases(paths["phases"])[0::2]) / 4
        offsets.append((3.3 - np.sqrt(3.3 ** 2 - 0.4 * (down - 18))) / 0.2)
    assert np.std(offsets) == pytest.approx(0.5, rel=0.35)
    assert len(set(np.round(offsets, 6))) == len(offsets)


def test_no_spread_leaves_every_seed_alike(tmp_path, vvp):
    gates = [model.gate_phases(run(tmp_path / str(seed), vvp, selftest=quiet(), seed=seed)[1]["phases"])
             for seed in (1, 2)]
    assert gates[0] == gates[1]
