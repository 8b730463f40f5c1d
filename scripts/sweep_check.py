import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from serstep import linearity, reconstruction  # noqa: E402

# configuration, operating-point deck, deck sweeping every code, binary bits, thermometer segments
VERSIONS = {
    "serstep": ("signoff/serstep.toml", "benches/dac_sweep.sp", "benches/studies/dac_sweep_full.sp", 4, 15),
    "serstep10": ("signoff/serstep10.toml", "benches/serstep10/dac_sweep.sp",
                  "benches/studies/dac_sweep10_full.sp", 5, 31),
}
LIMIT_LSB = 0.01

# signoff sim runs two samples at least, and the first is the one compared
SAMPLES = 2
SAMPLE = 1


class CheckError(RuntimeError):
    pass


def circuit_lines(text):
    """The lines of a deck between its title and .control, without comments, blanks or .include."""
    lines = []
    for line in text.splitlines()[1:]:
        stripped = line.strip()
        if stripped.lower().startswith(".control"):
            return lines
        if not stripped or stripped.startswith("*") or stripped.lower().startswith(".include"):
            continue
        lines.append(" ".join(stripped.split("$")[0].split()))
    raise CheckError("the deck has no .control block")


def control_block(text):
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.strip().lower().startswith(".control"):
            return "\n".join(lines[number:]) + "\n"
    raise CheckError("the deck has no .control block")


def swept_deck(run_deck, full_deck):
    """The operating-point run's deck, with its models, seed and cells, given the sweep's analysis."""
    control = control_block(run_deck)
    return run_deck[:len(run_deck) - len(control)] + control_block(full_deck)


def run_points(config, corner, out):
    """signoff sim of the operating-point bench; the folder of the compared sample."""
    command = ["signoff", "sim", str(config), "dac_sweep", "--corner", corner, "--samples", str(SAMPLES),
               "-j", "1", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder = ROOT / out / "spec" / "dac_sweep" / f"{corner}_sample_{SAMPLE}"
    for name in ("run.sp", "cells.spice", "dac_sweep.dat"):
        if not (folder / name).exists():
            raise CheckError(f"dac_sweep at {corner} wrote no {name}: "
                             f"{(result.stdout + result.stderr).strip()[-300:]}")
    return folder


def run_sweep(points_folder, start_folder, full_deck, folder):
    """The sweep of every code on the same sample, by ngspice in its own folder: its curve and CPU seconds.

    start_folder holds the .spiceinit that signoff wrote for the sample's run, whose ngbehavior=hsa
    the kit's models need.
    """
    if not (start_folder / ".spiceinit").exists():
        raise CheckError(f"no .spiceinit in {start_folder}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((points_folder / "cells.spice").read_text())
    (folder / "run.sp").write_text(swept_deck((points_folder / "run.sp").read_text(), full_deck))
    curve = folder / "dac_sweep.dat"
    curve.unlink(missing_ok=True)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, SPICE_USERINIT_DIR=str(start_folder)))
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0 or not curve.exists():
        raise CheckError(f"ngspice exited {code} in {folder} and wrote {'a' if curve.exists() else 'no'} curve")
    return curve, usage.ru_utime + usage.ru_stime


def differences(swept_path, rebuilt_path, codes):
    """Largest DNL and INL difference, code by code, of the rebuilt curve against the sweep."""
    swept = linearity.dnl_inl(linearity.read_curve(swept_path, column=1, codes=codes), codes)
    rebuilt = linearity.dnl_inl(linearity.read_curve(rebuilt_path, column=1, codes=codes), codes)
    return reconstruction.estimate_errors(rebuilt, swept)


def check_corner(version, corner, out):
    config, points_deck, full_deck, binary, thermo = VERSIONS[version]
    codes = (thermo + 1) << binary
    points_folder = run_points(config, corner, out / "rebuilt" / corner)
    swept, seconds = run_sweep(points_folder, ROOT / out / "rebuilt" / corner / "spice",
                               (ROOT / full_deck).read_text(), ROOT / out / "swept" / corner)
    return differences(swept, points_folder / "dac_sweep.dat", codes), seconds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--version", choices=sorted(VERSIONS), default="serstep")
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--jobs", type=int, default=2, help="corners at once")
    arguments = parser.parse_args()

    _, points_deck, full_deck, _, _ = VERSIONS[arguments.version]
    if circuit_lines((ROOT / points_deck).read_text()) != circuit_lines((ROOT / full_deck).read_text()):
        print(f"sweep_check: {full_deck} and {points_deck} hold different circuits", file=sys.stderr)
        return 1
    out = Path("build") / f"sweep_check.{arguments.version}"

    corners = arguments.corners.split(",")
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {corner: pool.submit(check_corner, arguments.version, corner, out) for corner in corners}

    failed = False
    for corner in corners:
        try:
            (dnl, inl), seconds = futures[corner].result()
        except (CheckError, linearity.CurveError, OSError) as error:
            print(f"sweep_check: {arguments.version} {corner}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{arguments.version} {corner} sample {SAMPLE}: dnl difference {dnl:.5f} LSB, "
              f"inl difference {inl:.5f} LSB, sweep of every code {seconds:.1f} CPU-s")
        failed |= not (dnl <= LIMIT_LSB and inl <= LIMIT_LSB)
    if failed:
        print(f"sweep_check: a difference exceeds {LIMIT_LSB} LSB or a corner did not run", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
