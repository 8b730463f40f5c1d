"""Counts, reconstructed DNL and INL against the swept ones, and their plot, from a selftest_model run folder.

python3 scripts/selftest_report.py RUN_FOLDER [PLOT.png]
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from serstep import linearity, reconstruction  # noqa: E402


def plot(estimated, swept, title, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(range(1, 256), swept[0], "o", markersize=3, fillstyle="none", markeredgewidth=0.6, label="swept")
    top.plot(range(1, 256), estimated[0], ".", markersize=2.5, label="self-test")
    top.set_ylabel("DNL (LSB)")
    top.legend(fontsize=7, loc="upper right")
    bottom.plot(range(256), swept[1], linewidth=0.8, label="swept")
    bottom.plot(range(256), estimated[1], linewidth=0.8, label="self-test")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(title, fontsize=9)
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[1])
    try:
        result = reconstruction.read_count_file(run / "model_counts.txt", 8)
        estimated = reconstruction.estimate(result)
        swept = linearity.dnl_inl(linearity.read_curve(run / "model_levels.txt"))
        dnl_error, inl_error = reconstruction.estimate_errors(estimated, swept)
        source = (run / "model_counts.txt").read_text().splitlines()[1].lstrip("# ")
    except (OSError, ValueError, IndexError) as error:
        print(f"selftest_report: {error}", file=sys.stderr)
        return 1

    print(f"self-test counts ({source}), {result.cycles} cycles a measurement:")
    for name, count in result.counts.items():
        print(f"  {name:>4} {count:4d}")
    print(f"bist_error {result.bist_error}, smallest gate count {result.min_gate_count}")
    print(f"DNL peak: self-test {abs(linearity.peak(estimated[0])):.3f} LSB, "
          f"swept {abs(linearity.peak(swept[0])):.3f} LSB, largest difference {dnl_error:.3f} LSB")
    print(f"INL peak: self-test {abs(linearity.peak(estimated[1])):.3f} LSB, "
          f"swept {abs(linearity.peak(swept[1])):.3f} LSB, largest difference {inl_error:.3f} LSB")
    if len(argv) == 3:
        plot(estimated, swept, f"serstep self-test against the swept DAC, {source}", argv[2])
        print(f"plot written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
