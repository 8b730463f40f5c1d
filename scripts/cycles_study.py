"""Worst self-test estimate errors of the 10-bit model against the cycles a measurement.

python3 scripts/cycles_study.py RUN_FOLDER [N ...] reruns the model sequence of every sample that
`signoff sim signoff/serstep10.toml selftest_model --corner tt` left in RUN_FOLDER, with the sample's
own block parameters, trim code and noise seed, once for each N (4, 8 and 16 by default).
"""

import concurrent.futures
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from serstep import linearity, model, reconstruction  # noqa: E402

BITS = 10
SOURCE = re.compile(r"^# model, corner (\S+), seed (\d+), trim code (\d+)$", re.MULTILINE)


class StudyError(RuntimeError):
    pass


def sample_settings(folder):
    """Seed and trim code of one sample, from the header of its count file."""
    path = Path(folder) / "model_counts.txt"
    match = SOURCE.search(path.read_text())
    if not match:
        raise StudyError(f"{path}: no model source line with seed and trim code")
    return int(match.group(2)), int(match.group(3))


def samples(run_folder):
    folders = sorted(Path(run_folder).glob("spec/selftest_model/*_sample_*"))
    if not folders:
        raise StudyError(f"{run_folder}: no selftest_model samples")
    return folders


def errors(folder, vvp, cycles):
    seed, trim_code = sample_settings(folder)
    work = Path(folder) / f"cycles_{cycles}"
    work.mkdir(exist_ok=True)
    paths = model.run_sequence(work, vvp, Path(folder) / "array.params", Path(folder) / "selftest.params",
                               trim_code, f"model, {cycles} cycles, seed {seed}", noise_seed=seed)
    result = reconstruction.read_count_file(paths["counts"], BITS)
    if result.cycles != cycles:
        raise StudyError(f"{paths['counts']}: {result.cycles} cycles, not {cycles}")
    codes = 1 << BITS
    swept = linearity.dnl_inl(linearity.read_curve(paths["levels"], codes=codes), codes)
    return reconstruction.estimate_errors(reconstruction.estimate(result), swept)


def worst(rows):
    """Largest DNL error and largest INL error over (dnl, inl) rows, each with its row's index."""
    if not rows:
        raise StudyError("no rows")
    dnl = max(range(len(rows)), key=lambda k: rows[k][0])
    inl = max(range(len(rows)), key=lambda k: rows[k][1])
    return (rows[dnl][0], dnl), (rows[inl][1], inl)


def main(argv):
    if not argv:
        raise SystemExit(__doc__)
    run_folder = Path(argv[0])
    cycle_counts = [int(value) for value in argv[1:]] or [4, 8, 16]
    folders = samples(run_folder)
    build = run_folder / "cycles_study"
    build.mkdir(exist_ok=True)
    for cycles in cycle_counts:
        vvp = model.compile_model(build, BITS, cycles)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            rows = list(pool.map(lambda folder: errors(folder, vvp, cycles), folders))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        (dnl, dnl_at), (inl, inl_at) = worst(rows)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"cycles {cycles}: {len(rows)} seeds, worst dnl error {dnl:.4f} LSB ({folders[dnl_at].name}), "
              f"worst inl error {inl:.4f} LSB ({folders[inl_at].name}), icarus {cpu:.1f} CPU-s")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (StudyError, model.ModelError, reconstruction.ReconstructionError, linearity.CurveError,
            OSError, ValueError) as error:
        print(f"cycles_study: {error}", file=sys.stderr)
        sys.exit(1)
