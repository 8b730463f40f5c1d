import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = Path("build/crossings")

# the shortest bench of each block, and the normal-mode benches
VERSIONS = {
    "serstep": ("signoff/serstep.toml",
                ["trim", "compliance", "sd_settle", "ico_startup", "ico_gain", "powerdown", "code_steps", "wake",
                 "test_exit"]),
    "serstep10": ("signoff/serstep10.toml",
                  ["compliance", "sd_settle", "ico_startup", "ico_gain", "code_steps", "wake"]),
}

# the signoff corners come from the configuration, so the crossings are added by a second
# file that includes the project's own and lives under build/, out of the CI run
CROSSINGS = {
    "tt": None,
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -40},
    "ff_hot_low": {"process": "ff", "vdd": 1.62, "temp": 85},
    "ss_hot": {"process": "ss", "vdd": 1.62, "temp": 85},
    "ss_rc_low": {"process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    "ff_rc_high": {"process": "ff", "vdd": 1.98, "temp": 85, "res": "high", "cap": "high"},
}

ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")


class CrossingError(RuntimeError):
    pass


def write_config(path, config):
    lines = [f'include = "{config}"', ""]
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


def run(config, prefix, bench, corner):
    folder = OUT / f"{prefix}{bench}.{corner}"
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (ROOT / OUT / f"{prefix}{bench}.{corner}.log").write_text(" ".join(command) + "\n" + log)
    rows = parse_rows(result.stdout)
    if result.returncode != 0 or not rows:
        raise CrossingError(f"{bench} at {corner}: signoff sim exited {result.returncode} with {len(rows)} rows")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--version", choices=list(VERSIONS), default="serstep")
    parser.add_argument("--bench", action="append")
    parser.add_argument("--corner", action="append", choices=list(CROSSINGS))
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    arguments = parser.parse_args()
    source, known = VERSIONS[arguments.version]
    benches = arguments.bench or known
    unknown = [bench for bench in benches if bench not in known]
    if unknown:
        parser.error(f"no crossing bench {', '.join(unknown)} in {arguments.version}")
    corners = arguments.corner or list(CROSSINGS)
    prefix = "" if arguments.version == "serstep" else f"{arguments.version}."
    config = OUT / f"{arguments.version}.toml"

    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    write_config(ROOT / config, source)

    cases = [(bench, corner) for bench in benches for corner in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {case: pool.submit(run, config, prefix, *case) for case in cases}
        concurrent.futures.wait(futures.values())

    table = ["| Bench | Crossing | Row | Worst | Status |", "|---|---|---|---|---|"]
    problems = []
    for bench, corner in cases:
        try:
            rows = futures[(bench, corner)].result()
        except CrossingError as error:
            problems.append(str(error))
            table.append(f"| {bench} | {corner} | none | no figures | failed to run |")
            continue
        for name, status, worst in rows:
            table.append(f"| {bench} | {corner} | {name} | {worst} | {status} |")
            if not status.startswith(("met", "measured")):
                problems.append(f"{bench} at {corner}: row {name} {status}")

    (ROOT / OUT / f"{prefix}table.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
