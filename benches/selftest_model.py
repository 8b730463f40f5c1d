import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from serstep import linearity, model, reconstruction, trim  # noqa: E402
from serstep import planted  # noqa: E402
from serstep.planted import PlantError, read_pattern  # noqa: E402
from serstep.edges import EdgeError  # noqa: E402
from serstep.spice import SpiceError, environment  # noqa: E402

# full scale of the trim search and the planted thermometer errors of each version
SETTINGS = {
    8: (255.0, "tests/cases/thermo_planted.txt", planted.EIGHT_BIT),
    10: (255.75, "tests/cases/thermo_planted10.txt", planted.TEN_BIT),
}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bits", type=int, choices=sorted(SETTINGS), default=8)
    bits = parser.parse_args(argv).bits
    version = model.version_of(bits)
    target_ua, pattern, plant_version = SETTINGS[bits]
    pattern = os.environ.get("SERSTEP_THERMO_PATTERN", pattern)
    codes = 1 << bits
    noise_seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)

    env = environment()
    folder = Path(env["DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED", "?")

    array, selftest, fit_error = model.block_runs(env, folder, vdd, version)
    array_file, selftest_file = folder / "array.params", folder / "selftest.params"
    model.write_parameters(array_file, array)
    model.write_parameters(selftest_file, selftest)
    vvp = model.compile_model(folder, bits)

    # production trim on the model array, then the sequence and the sweep at that code
    table = model.full_scale_table(folder, vvp, array_file)
    code, log = trim.search(lambda c: table[c], target_ua)
    paths = model.run_sequence(folder, vvp, array_file, selftest_file, code,
                               f"model, corner {corner}, seed {seed}, trim code {code}", noise_seed=noise_seed)

    result = reconstruction.read_count_file(paths["counts"], bits)
    estimated = reconstruction.estimate(result)
    swept = linearity.dnl_inl(linearity.read_curve(paths["levels"], codes=codes), codes)
    dnl_error, inl_error = reconstruction.estimate_errors(estimated, swept)

    # the same array with known segment errors, so a self-test that reads every step alike fails
    planted_file = folder / "planted.params"
    errors = read_pattern(Path(pattern).read_text(), plant_version)
    model.write_parameters(planted_file, model.planted_parameters(array, errors, version))
    planted_paths = model.run_sequence(folder, vvp, planted_file, selftest_file, code,
                                       f"model, planted array, corner {corner}, seed {seed}, trim code {code}",
                                       "planted", noise_seed=noise_seed)
    planted_estimate = reconstruction.estimate(reconstruction.read_count_file(planted_paths["counts"], bits))
    planted_swept = linearity.dnl_inl(linearity.read_curve(planted_paths["levels"], codes=codes), codes)
    planted_errors = reconstruction.estimate_errors(planted_estimate, planted_swept)

    for step, value in log:
        print(f"trim search code {step:2d}: model full scale {value:.3f} uA")
    print(f"trim_code = {code}")
    print(f"cycles = {result.cycles}")
    for name, count in result.counts.items():
        print(f"{name}_count = {count}")
    print(f"min_gate_count = {result.min_gate_count}")
    print(f"bist_error = {result.bist_error}")
    print(f"sd_gain = {selftest['gain']:.5f}")
    print(f"sd_pedestal_lsb = {selftest['pedestal_ua'] / version.unit_ua:.5f}")
    print(f"sd_pedestal_fit_error_lsb = {fit_error / version.unit_ua:.5f}")
    print(f"standing_ua = {selftest['standing_ua']:.4f}")
    print(f"swept_dnl_peak_lsb = {abs(linearity.peak(swept[0])):.4f}")
    print(f"swept_inl_peak_lsb = {abs(linearity.peak(swept[1])):.4f}")
    print(f"selftest_dnl_peak_lsb = {abs(linearity.peak(estimated[0])):.4f}")
    print(f"selftest_inl_peak_lsb = {abs(linearity.peak(estimated[1])):.4f}")
    print(f"dnl_error_lsb = {dnl_error:.4f}")
    print(f"inl_error_lsb = {inl_error:.4f}")
    print(f"planted_swept_dnl_peak_lsb = {abs(linearity.peak(planted_swept[0])):.4f}")
    print(f"planted_dnl_error_lsb = {planted_errors[0]:.4f}")
    print(f"planted_inl_error_lsb = {planted_errors[1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, SpiceError, EdgeError, reconstruction.ReconstructionError,
            linearity.CurveError, trim.TrimError, PlantError, OSError, KeyError, ValueError) as error:
        print(f"selftest_model: {error}", file=sys.stderr)
        sys.exit(1)
