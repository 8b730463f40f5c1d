"""CPU time of each signoff bench, sampled from /proc while a run goes on.

python3 scripts/bench_cpu.py sample ROOT TABLE [--period S] runs until the file TABLE.stop appears and
writes TABLE, one line a bench: configuration, bench, CPU seconds, processes.
Every process is charged to the bench whose run folder (ROOT/build/signoff/CONFIG/GROUP/BENCH/...) is its
working directory or its SIGNOFF_DIR, or else to its parent's bench. A process that ends between two samples
loses the CPU time it used since the last one, so the table reads a little low and prints its own total.
"""

import argparse
import os
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


class SampleError(RuntimeError):
    pass


def parse_stat(text):
    """(parent pid, start tick, CPU seconds of user and system) from a /proc/PID/stat line."""
    close = text.rfind(")")
    if close < 0:
        raise SampleError(f"garbled stat line: {text[:60]!r}")
    fields = text[close + 2:].split()
    if len(fields) < 20:
        raise SampleError(f"short stat line: {text[:60]!r}")
    try:
        parent, start = int(fields[1]), int(fields[19])
        user, system = int(fields[11]), int(fields[12])
    except ValueError as error:
        raise SampleError(f"garbled stat line: {text[:60]!r}") from error
    return parent, start, (user + system) / TICKS


def bench_of(path, root):
    """(configuration, bench) of a folder below ROOT/build/signoff, or None."""
    try:
        parts = Path(path).resolve().relative_to(Path(root).resolve() / "build" / "signoff").parts
    except ValueError:
        return None
    if len(parts) < 3:
        return None
    return parts[0], parts[2]


def environment_dir(pid):
    try:
        data = Path(f"/proc/{pid}/environ").read_bytes()
    except OSError:
        return None
    for item in data.split(b"\0"):
        if item.startswith(b"SIGNOFF_DIR="):
            return item[len(b"SIGNOFF_DIR="):].decode(errors="replace")
    return None


def snapshot():
    """pid: (parent, start tick, CPU seconds, working directory, SIGNOFF_DIR) of every readable process."""
    processes = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            parent, start, cpu = parse_stat((entry / "stat").read_text())
            cwd = os.readlink(entry / "cwd")
        except (OSError, SampleError):
            continue
        processes[int(entry.name)] = (parent, start, cpu, cwd, environment_dir(entry.name))
    return processes


def attribute(processes, root, known):
    """Bench of each pid: its folder, its SIGNOFF_DIR, the bench it had before, or its parent's."""
    owner = {}

    def find(pid, depth=0):
        if pid in owner:
            return owner[pid]
        if pid not in processes or depth > 64:
            return None
        parent, start, _, cwd, signoff_dir = processes[pid]
        bench = bench_of(cwd, root) or (bench_of(signoff_dir, root) if signoff_dir else None)
        bench = bench or known.get((pid, start)) or find(parent, depth + 1)
        owner[pid] = bench
        return bench

    for pid in processes:
        find(pid)
    return owner


def table_lines(totals, counts):
    lines = []
    for (config, bench), seconds in sorted(totals.items(), key=lambda item: -item[1]):
        lines.append(f"{config} {bench} {seconds:.1f} {counts[(config, bench)]}")
    lines.append(f"total {sum(totals.values()):.1f} {sum(counts.values())}")
    return lines


def sample(root, table, period):
    stop = Path(f"{table}.stop")
    known, cpu = {}, {}
    while True:
        processes = snapshot()
        owner = attribute(processes, root, known)
        for pid, bench in owner.items():
            if bench is not None:
                key = (pid, processes[pid][1])
                known[key] = bench
                cpu[key] = max(cpu.get(key, 0.0), processes[pid][2])
        totals, counts = {}, {}
        for key, bench in known.items():
            totals[bench] = totals.get(bench, 0.0) + cpu[key]
            counts[bench] = counts.get(bench, 0) + 1
        Path(table).write_text("\n".join(table_lines(totals, counts)) + "\n")
        if stop.exists():
            return 0
        time.sleep(period)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["sample"])
    parser.add_argument("root")
    parser.add_argument("table")
    parser.add_argument("--period", type=float, default=1.0)
    arguments = parser.parse_args(argv[1:])
    if not (Path(arguments.root) / "signoff").is_dir():
        raise SystemExit(f"bench_cpu: {arguments.root} is not the project's root")
    return sample(arguments.root, arguments.table, arguments.period)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
