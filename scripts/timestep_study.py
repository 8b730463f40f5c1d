"""Transient settings against a fine reference, on the ico_gain deck at tt.

python3 scripts/timestep_study.py RUN_FOLDER [NAME=SETTINGS ...] runs the deck that
`signoff sim signoff/serstep.toml ico_gain --corner tt` left in RUN_FOLDER once for each
setting, in build/timestep/NAME, and prints counts per LSB, every gate's whole count and
the CPU seconds of each. A setting is "TSTEP[,OPTION ...]", for example "1n,method=gear".
A folder that already holds a finished run of the same deck is read again, not rerun.
"""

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


def main(argv):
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
