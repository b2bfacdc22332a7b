#!/usr/bin/env python3
"""Each row's figures in two sign-off runs, with the move against a tenth of the distance to its limit."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path


class CompareError(Exception):
    pass


def limits(config):
    """Row name to (min, max, stretch) from a configuration and the files it includes."""
    config = Path(config)
    if not config.is_file():
        raise CompareError(f"{config}: no such configuration")
    found = {}
    pending = [config]
    while pending:
        path = pending.pop()
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            pending.append(Path(name) if Path(name).is_file() else path.parent.parent / name)
        for row in data.get("spec", []):
            found[row["name"]] = (row.get("min"), row.get("max"), bool(row.get("stretch")))
    return found


def values(out):
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        raise CompareError(f"{path}: no such file; give the out folder of a finished run")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise CompareError(f"{path}: no row, where and value columns")
    table = {}
    for row in rows:
        try:
            table[(row["row"], row["where"])] = float(row["value"])
        except ValueError:
            table[(row["row"], row["where"])] = None
    return table


def distance(value, bounds):
    low, high, _ = bounds
    gaps = [abs(value - bound) for bound in (low, high) if bound is not None]
    return min(gaps) if gaps else None


def compare(old, new, bounds):
    lines = ["| Row | Where | Before | After | Moved | A tenth of the distance | Within |",
             "|---|---|---|---|---|---|---|"]
    misses = 0
    for key in sorted(set(old) | set(new)):
        name, where = key
        before, after = old.get(key), new.get(key)
        if name not in bounds:
            raise CompareError(f"row {name} is in a run but not in the configuration")
        if before is None or after is None:
            lines.append(f"| {name} | {where} | {before} | {after} | | | no figure |")
            misses += 1
            continue
        moved = abs(after - before)
        gap = distance(before, bounds[name])
        allowed = None if gap is None else gap / 10
        within = "yes" if allowed is not None and (moved < allowed or moved == 0) else "no"
        if bounds[name][2]:
            within += " (stretch)"
        elif within == "no":
            misses += 1
        lines.append(f"| {name} | {where} | {before:.6g} | {after:.6g} | {moved:.3g} | "
                     f"{'' if allowed is None else f'{allowed:.3g}'} | {within} |")
    lines += ["", f"Figures outside a tenth of their distance, or missing, other than stretch rows: {misses}."]
    return "\n".join(lines), misses


def by_row(old, new, bounds):
    """One line a row: the figure that used the largest share of its allowance."""
    lines = ["| Row | Points | Largest move, share of a tenth | Where | Before | After |",
             "|---|---|---|---|---|---|"]
    for name in sorted({key[0] for key in set(old) | set(new)}):
        keys = sorted(key for key in set(old) | set(new) if key[0] == name)
        worst = None
        missing = 0
        for key in keys:
            before, after = old.get(key), new.get(key)
            if before is None or after is None:
                missing += 1
                continue
            gap = distance(before, bounds[name])
            moved = abs(after - before)
            share = 0.0 if moved == 0 else (float("inf") if not gap else moved / (gap / 10))
            if worst is None or share > worst[0]:
                worst = (share, key[1], before, after)
        count = f"{len(keys) - missing} of {len(keys)}"
        if worst is None:
            lines.append(f"| {name} | {count} | | | | |")
        else:
            stretch = " (stretch)" if bounds[name][2] else ""
            lines.append(f"| {name}{stretch} | {count} | {worst[0]:.2f} | {worst[1]} | {worst[2]:.6g} | {worst[3]:.6g} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("old", help="out folder of the earlier run")
    parser.add_argument("new", help="out folder of the later run")
    parser.add_argument("--config", default="signoff/cuedrive.toml")
    parser.add_argument("--by-row", action="store_true", help="one line a row, its largest move")
    args = parser.parse_args()
    try:
        old, new, bounds = values(args.old), values(args.new), limits(args.config)
        text, misses = compare(old, new, bounds)
        if args.by_row:
            text = by_row(old, new, bounds) + "\n\n" + text.splitlines()[-1]
    except (CompareError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"compare_runs: error: {error}", file=sys.stderr)
        sys.exit(2)
    print(text)
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
