import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("build/crossings.toml")
OUT = Path("build/crossings")

BENCHES = ["trim", "compliance", "sd_settle", "ico_startup", "ico_gain", "powerdown"]

# the signoff corners come from the configuration, so the crossings are added by a second
# file that includes the project's own and lives under build/, out of the CI run
CROSSINGS = {
    "tt": None,
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -40},
    "ff_hot_low": {"process": "ff", "vdd": 1.62, "temp": 85},
    "ss_rc_low": {"process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    "ff_rc_high": {"process": "ff", "vdd": 1.98, "temp": 85, "res": "high", "cap": "high"},
}

ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")


class CrossingError(RuntimeError):
    pass


def write_config(path):
    lines = ['include = "signoff/serstep.toml"', ""]
    for name, corner in CROSSINGS.items():
        if corner is None:
            continue
        lines.append("[[corner]]")
        lines.append(f'name = "{name}"')
        lines.append(f'process = "{corner["process"]}"')
        lines.append(f"vdd = {corner['vdd']}")
        lines.append(f"temp = {corner['temp']}")
        for key in ("res", "cap"):
            if key in corner:
                lines.append(f'{key} = "{corner[key]}"')
        lines.append(f"params = {{vccd = {corner['vdd']}}}")
        lines.append("")
    path.write_text("\n".join(lines))


def parse_rows(text):
    """(row, status, worst) for every summary line that signoff printed."""
    rows = []
    for line in text.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            name, status, rest = match.groups()
            rows.append((name, status.strip(), rest.split(";")[0].strip()))
    return rows


def run(bench, corner, jobs):
    folder = OUT / f"{bench}.{corner}"
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0",
               "-j", str(jobs), "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (ROOT / OUT / f"{bench}.{corner}.log").write_text(" ".join(command) + "\n" + log)
    rows = parse_rows(result.stdout)
    if result.returncode != 0 or not rows:
        raise CrossingError(f"{bench} at {corner}: signoff sim exited {result.returncode} with {len(rows)} rows")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--corner", action="append", choices=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    benches = arguments.bench or BENCHES
    corners = arguments.corner or list(CROSSINGS)

    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    write_config(ROOT / CONFIG)

    table = ["| Bench | Crossing | Row | Worst | Status |", "|---|---|---|---|---|"]
    problems = []
    for bench in benches:
        for corner in corners:
            try:
                rows = run(bench, corner, arguments.jobs)
            except CrossingError as error:
                problems.append(str(error))
                table.append(f"| {bench} | {corner} | none | no figures | failed to run |")
                print(table[-1], flush=True)
                continue
            for name, status, worst in rows:
                table.append(f"| {bench} | {corner} | {name} | {worst} | {status} |")
                print(table[-1], flush=True)
                if not status.startswith(("met", "measured")):
                    problems.append(f"{bench} at {corner}: row {name} {status}")

    (ROOT / OUT / "table.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
