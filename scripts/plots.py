"""Datasheet plots from signoff sim run folders.

python3 scripts/plots.py DAC_SWEEP_RUN ICO_STARTUP_RUN writes doc/dnl_inl.png and doc/ico_startup.png.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from serstep import edges, linearity  # noqa: E402


def label(run):
    # run folders end in CORNER or CORNER_sample_N
    return run.name.replace("_sample_", ", seed ")


def dnl_inl(run, output):
    levels = linearity.read_curve(run / "dac_sweep.dat", column=1)
    dnl, inl = linearity.dnl_inl(levels)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.step(range(1, 256), dnl, where="mid", linewidth=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(range(256), inl, linewidth=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"serstep DAC, schematic, {label(run)}", fontsize=9)
    for axis in (top, bottom):
        axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def ico_startup(run, output):
    time, value = edges.load_waveform(run / "ico_startup.txt")
    rising = edges.rising_edges(time, value, value.max() / 2)
    periods = rising[1:] - rising[:-1]
    figure, axis = plt.subplots(figsize=(6, 2.6))
    axis.plot(rising[1:] * 1e6, periods * 1e9, marker=".", linewidth=0.8)
    axis.set_xlabel("time (us), STEN rises at 0.2 us")
    axis.set_ylabel("ICO period (ns)")
    axis.set_title(f"serstep ICO start-up, ICO and sample-and-difference extracted, {label(run)}", fontsize=9)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    doc = Path(__file__).resolve().parent.parent / "doc"
    dnl_inl(Path(argv[1]), doc / "dnl_inl.png")
    ico_startup(Path(argv[2]), doc / "ico_startup.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
