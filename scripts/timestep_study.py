"""Transient settings against a fine reference, on the ico_gain deck at tt.

python3 scripts/timestep_study.py RUN_FOLDER [NAME=SETTINGS ...] runs the deck that
`signoff sim signoff/serstep.toml ico_gain --corner tt` left in RUN_FOLDER once for each
setting, in build/timestep/NAME, and prints counts per LSB, every gate's whole count and
the CPU seconds of each. A setting is "TSTEP[,OPTION ...]", for example "1n,method=gear".
A folder that already holds a finished run of the same deck is read again, not rerun.

python3 scripts/timestep_study.py --chain RUN_FOLDER [NAME=TSTEP ...] does the same with the
whole-circuit deck that `signoff sim CONFIG chain --corner tt` left in RUN_FOLDER, two settings
at a time, and prints the chain's counts and the CPU seconds of each.
"""

import concurrent.futures
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from serstep import edges  # noqa: E402

DEFAULTS = ["fine=0.5n,tmax=0.1n", "current=0.5n", "trap1=1n", "trap2=2n", "gear1=1n,method=gear"]
GATES = {"down": (3.5e-6, 7.5e-6), "up": (8.7e-6, 12.7e-6)}


def variant(deck, setting):
    step, *options = setting.split(",")
    tmax = [option.split("=", 1)[1] for option in options if option.startswith("tmax=")]
    options = [option for option in options if not option.startswith("tmax=")]
    tran = f"tran {step} 12.8u" + (f" 0 {tmax[0]}" if tmax else "")
    text, count = re.subn(r"^tran \S+ 12\.8u\s*$", tran, deck, flags=re.MULTILINE)
    if count != 2:
        raise SystemExit(f"expected two transients in the deck, found {count}")
    if options:
        text = text.replace(".option seed=", f".option {' '.join(options)} seed=", 1)
    return text


def whole_counts(path, level):
    times = edges.rising_edges(*edges.load_waveform(path), level)
    return [int(((times >= start) & (times < stop)).sum()) for start, stop in GATES.values()]


CHAIN_DEFAULTS = ["step1=1n", "step2=2n"]
CHAIN_FIGURES = ("baseline_counts", "step_counts", "idd_test_ma")


def chain_variant(deck, step):
    text, count = re.subn(r"^tran \S+ (\S+u)\s*$", rf"tran {step} \1", deck, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit(f"expected one transient in the chain deck, found {count}")
    return text


def chain_figures(log):
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in CHAIN_FIGURES:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    missing = [name for name in CHAIN_FIGURES if name not in figures]
    if missing:
        raise SystemExit(f"chain log lacks {', '.join(missing)}")
    return figures


def run_folder(folder, run, text, spiceinit):
    done = folder / "cpu.txt"
    if done.exists() and (folder / "run.sp").read_text() == text:
        return float(done.read_text())
    done.unlink(missing_ok=True)
    # the deck's includes and the d_cosim simulation, which has no suffix
    for item in run.iterdir():
        if item.is_file() and item.name not in ("run.sp", "run.log"):
            (folder / item.name).write_bytes(item.read_bytes())
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit)))
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise SystemExit(f"{folder}: ngspice exited with {os.waitstatus_to_exitcode(status)}")
    cpu = usage.ru_utime + usage.ru_stime
    done.write_text(f"{cpu:.1f}\n")
    return cpu


def chain_study(argv):
    run = Path(argv[0]).resolve()
    settings = dict(item.split("=", 1) for item in (argv[1:] or CHAIN_DEFAULTS))
    deck = (run / "run.sp").read_text()
    spiceinit = run.parent.parent.parent / "spice"
    folders = {name: Path("build/timestep/chain") / name for name in settings}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {}
        for name, step in settings.items():
            folders[name].mkdir(parents=True, exist_ok=True)
            jobs[name] = pool.submit(run_folder, folders[name], run, chain_variant(deck, step), spiceinit)
        cpu = {name: job.result() for name, job in jobs.items()}
    for name, step in settings.items():
        figures = chain_figures((folders[name] / "run.log").read_text())
        counts = ", ".join(f"{value:g}" for value in figures["baseline_counts"] + figures["step_counts"])
        print(f"{name:8s} largest step {step:6s} counts (baseline, steps) {counts}  "
              f"idd {figures['idd_test_ma'][0]:.4f} mA  cpu {cpu[name]:.0f} s", flush=True)
    return 0


def main(argv):
    if len(argv) >= 2 and argv[1] == "--chain":
        return chain_study(argv[2:])
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[1]).resolve()
    settings = dict(item.split("=", 1) for item in (argv[2:] or DEFAULTS))
    deck = (run / "run.sp").read_text()
    spiceinit = run.parent.parent.parent / "spice"
    level = 0.9
    rows = []
    for name, setting in settings.items():
        folder = Path("build/timestep") / name
        folder.mkdir(parents=True, exist_ok=True)
        text = variant(deck, setting)
        done = folder / "cpu.txt"
        if not (done.exists() and (folder / "run.sp").read_text() == text):
            done.unlink(missing_ok=True)
            (folder / "cells.spice").write_text((run / "cells.spice").read_text())
            (folder / "run.sp").write_text(text)
            before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            with open(folder / "run.log", "w") as log:
                status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT,
                                        env=dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit))).returncode
            if status != 0:
                raise SystemExit(f"{folder}: ngspice exited with {status}")
            done.write_text(f"{resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f}\n")
        cpu = float(done.read_text())
        base = edges.rising_edges(*edges.load_waveform(folder / "ico_gain_base.txt"), level)
        step = edges.rising_edges(*edges.load_waveform(folder / "ico_gain_b0.txt"), level)
        step_lsb = edges.read_figure(folder / "run.log", "b0_step_lsb")
        gain = (edges.net_count(step, GATES["down"], GATES["up"])
                - edges.net_count(base, GATES["down"], GATES["up"])) / step_lsb
        counts = whole_counts(folder / "ico_gain_base.txt", level) + whole_counts(folder / "ico_gain_b0.txt", level)
        rows.append((name, setting, gain, counts, cpu))
        print(f"{name:10s} {setting:22s} counts_per_lsb = {gain:.4f}  gates {counts}  cpu {cpu:.0f} s", flush=True)
    reference = rows[0][2]
    for name, setting, gain, counts, cpu in rows:
        print(f"{name}: {100 * (gain / reference - 1):+.2f} % against {rows[0][0]}, {cpu:.0f} CPU-s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
