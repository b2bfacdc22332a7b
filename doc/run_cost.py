#!/usr/bin/env python3
"""Simulation cost of a sign-off run, from its run folders, as a Markdown table."""

import argparse
import re
import sys
from pathlib import Path

COUNTERS = {
    "accepted": re.compile(r"^Accepted timepoints = (\d+)", re.M),
    "rejected": re.compile(r"^Rejected timepoints = (\d+)", re.M),
    "iterations": re.compile(r"^Transient iterations = (\d+)", re.M),
}


class CostError(Exception):
    pass


def run_cost(folder):
    """Wall seconds from the run's command file to its last file, and ngspice's transient counters.

    A deck's run starts with run.log.cmd, a command bench's with command.log.cmd.
    """
    starts = [folder / name for name in ("run.log.cmd", "command.log.cmd") if (folder / name).is_file()]
    if not starts:
        raise CostError(f"{folder} holds neither run.log.cmd nor command.log.cmd")
    started = starts[0]
    files = [path for path in folder.rglob("*") if path.is_file()]
    wall = max(path.stat().st_mtime for path in files) - started.stat().st_mtime
    log = folder / "run.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    counts = {}
    for name, pattern in COUNTERS.items():
        found = pattern.findall(text)
        counts[name] = sum(int(value) for value in found) if found else None
    return wall, counts


def collect(out):
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec} is missing: give the out folder of a sign-off run")
    runs = []
    folders = {path.parent for pattern in ("*/*/run.log.cmd", "*/*/command.log.cmd") for path in spec.glob(pattern)}
    for folder in sorted(folders):
        wall, counts = run_cost(folder)
        runs.append((folder.parent.name, folder.name, wall, counts))
    # A planted fault reruns its row in a copy of the project, under faults/NAME/run
    for fault in sorted(Path(out).glob("faults/*/run/spec")):
        name = fault.parent.parent.name
        folders = {path.parent for pattern in ("*/*/run.log.cmd", "*/*/command.log.cmd") for path in fault.glob(pattern)}
        for folder in sorted(folders):
            wall, counts = run_cost(folder)
            runs.append((f"{folder.parent.name}, fault {name}", folder.name, wall, counts))
    if not runs:
        raise CostError(f"{spec} holds no runs")
    return runs


def number(value):
    return "" if value is None else f"{value:,}"


def table(runs, by_run=False):
    lines = []
    if by_run:
        lines += ["| Bench | Run | Wall min | Accepted | Rejected | Iterations |",
                  "|---|---|---|---|---|---|"]
        for bench, name, wall, counts in runs:
            lines.append(f"| {bench} | {name} | {wall / 60:.2f} | {number(counts['accepted'])} | "
                         f"{number(counts['rejected'])} | {number(counts['iterations'])} |")
        lines.append("")

    lines += ["| Bench | Runs | Run-minutes | Longest run | Longest, min |",
              "|---|---|---|---|---|"]
    benches = sorted({bench for bench, *_ in runs})
    total = 0.0
    for bench in benches:
        own = [(wall, name) for name_bench, name, wall, _ in runs if name_bench == bench]
        minutes = sum(wall for wall, _ in own) / 60
        longest = max(own)
        total += minutes
        lines.append(f"| {bench} | {len(own)} | {minutes:.1f} | {longest[1]} | {longest[0] / 60:.1f} |")
    longest = max(runs, key=lambda run: run[2])
    lines += ["", f"Run-minutes in all: {total:.1f}. Longest run: {longest[0]} {longest[1]}, "
                  f"{longest[2] / 60:.1f} min."]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="out folder of a sign-off run, for example build/signoff/cuedrive")
    parser.add_argument("--runs", action="store_true", help="list every run as well")
    args = parser.parse_args()
    try:
        print(table(collect(args.out), by_run=args.runs))
    except (CostError, OSError) as error:
        print(f"run_cost: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
