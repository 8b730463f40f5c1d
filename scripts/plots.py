"""Datasheet plots from signoff sim run folders.

python3 scripts/plots.py DAC_SWEEP_RUN ICO_STARTUP_RUN MODEL_SEED_RUN MODEL_RUN... writes doc/dnl_inl.png,
doc/ico_startup.png, doc/selftest_model.png (from the selftest_model run of one seed), and doc/trim.png and
doc/ico_gain.png (from nominal selftest_model runs, one a corner).
python3 scripts/plots.py exit TEST_EXIT_RUN... writes doc/test_exit.png from test_exit runs, one a corner.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from serstep import edges, linearity, settling, trim  # noqa: E402
from selftest_report import main as selftest_plot  # noqa: E402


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


def read_parameters(path):
    parameters = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        parameters[name] = float(value)
    return parameters


def trim_curves(runs, output):
    figure, axis = plt.subplots(figsize=(6, 2.8))
    for run in runs:
        rows = [line.split() for line in (run / "full_scale.txt").read_text().splitlines()[1:]]
        axis.plot([int(code) for code, _ in rows], [float(value) for _, value in rows], marker=".",
                  linewidth=0.8, label=label(run))
    axis.axhline(255, color="gray", linewidth=0.6)
    axis.axvline(trim.RESET_CODE, color="gray", linewidth=0.6, linestyle=":")
    axis.set_xlabel("trim code")
    axis.set_ylabel("full scale (uA)")
    axis.set_title("serstep full scale against trim code, model array from the schematic", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def ico_gain(runs, output):
    figure, axis = plt.subplots(figsize=(6, 2.8))
    for run in runs:
        parameters = read_parameters(run / "selftest.params")
        points = sorted((parameters[name], parameters[name.replace("current", "frequency").replace("_ua", "_mhz")])
                        for name in parameters if name.startswith("ico_current"))
        axis.plot([current for current, _ in points], [frequency for _, frequency in points], marker="o",
                  linewidth=0.8, label=label(run))
        axis.plot(parameters["standing_ua"], 0, "|", color=axis.lines[-1].get_color(), markersize=12)
    axis.set_xlabel("ICO input current (uA); ticks at the standing current")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title("serstep ICO frequency against input current, extracted", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def exit_recovery(runs, output):
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "benches" / "test_exit.py"
    spec = importlib.util.spec_from_file_location("test_exit", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    exit_clocks = bench.parameter((path.parent.parent / "rtl" / "serstep_logic.sv").read_text(), "EXIT_CLOCKS")
    _, exit_ns, done_ns = bench.exit_schedule(exit_clocks)

    figure, axis = plt.subplots(figsize=(6, 3.2))
    for run in runs:
        time, (outp, _, _) = settling.load_columns(run / "exit.txt", 3)
        final = settling.level_at(time, outp, 0.0)
        after = time >= exit_ns * 1e-9
        error = abs(outp[after] - final) / (final / 255)
        axis.semilogy((time[after] - exit_ns * 1e-9) * 1e6, error, linewidth=0.8, label=label(run))
    axis.axvline((done_ns - exit_ns) * 1e-3, color="gray", linewidth=0.8)
    axis.axhline(0.5, color="gray", linewidth=0.8, linestyle=":")
    axis.set_xlabel("time after the exit clock (us); bist_done at the gray line")
    axis.set_ylabel("OUTP error (LSB)")
    axis.set_ylim(1e-4, 300)
    axis.set_title("serstep self-test exit at code 255, 2 pF beside each load", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv):
    if len(argv) >= 3 and argv[1] == "exit":
        exit_recovery([Path(run) for run in argv[2:]], Path(__file__).resolve().parent.parent / "doc" / "test_exit.png")
        return 0
    if len(argv) < 5:
        print(__doc__, file=sys.stderr)
        return 2
    doc = Path(__file__).resolve().parent.parent / "doc"
    dnl_inl(Path(argv[1]), doc / "dnl_inl.png")
    ico_startup(Path(argv[2]), doc / "ico_startup.png")
    if selftest_plot([argv[0], argv[3], str(doc / "selftest_model.png")]) != 0:
        return 1
    runs = [Path(run) for run in argv[4:]]
    trim_curves(runs, doc / "trim.png")
    ico_gain(runs, doc / "ico_gain.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
