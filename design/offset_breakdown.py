#!/usr/bin/env python3
"""Input offset of cuedrive with mismatch drawn on one matched group of the core at a time."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Matched groups of the core; "rest" is every other device of the driver
GROUPS = {
    "input pair M1 M2": {"XM1", "XM2"},
    "sinks M7 M8": {"XM7", "XM8"},
    "degeneration R1 R2": {"XR1", "XR2"},
    "mirror M3 M4 with cascodes": {"XM3", "XM4", "XM3C", "XM4C"},
    "NMOS cascodes M5 M6": {"XM5", "XM6"},
    "tail M0": {"XM0"},
    "output stage M9 M10": {"XM9", "XM10"},
    "clamp and refresh replicas": {"XM9R", "XMCN", "XMCU", "XMCL", "XMT9", "XMTC", "XMT10"},
}
NAMED = set().union(*GROUPS.values())
KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "cap_cmim")
FIGURE = re.compile(r"^vos_mv = (\S+)\s*$", re.MULTILINE)


def fail(message):
    print(f"offset_breakdown: {message}", file=sys.stderr)
    sys.exit(2)


def base_run(out):
    """One mismatch sample of the offset bench through signoff, for its deck and cells."""
    result = subprocess.run(
        ["signoff", "sim", "signoff/cuedrive.toml", "offset", "--corner", "tt", "--samples", "2",
         "--out", str(out / "base")],
        cwd=ROOT, capture_output=True, text=True)
    runs = sorted((out / "base" / "spec" / "offset").glob("tt_sample_*"))
    if result.returncode != 0 or not runs:
        fail(f"the offset bench did not run:\n{result.stdout}{result.stderr}")
    spiceinit = out / "base" / "spice" / ".spiceinit"
    if not spiceinit.exists():
        fail(f"{spiceinit} is missing")
    return runs[0], spiceinit


def mask_cells(text, keep):
    """Switch mismatch off on every kit device but the core's instances named in keep."""
    lines = []
    subckt = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1]
        elif words and words[0].lower() == ".ends":
            subckt = None
        elif words and words[0][0] in "Xx" and any(device in words for device in KIT_DEVICES):
            named = subckt == "cuedrive_core" and words[0] in NAMED
            if keep == "all":
                mine = True
            elif keep == "rest":
                mine = not named
            else:
                mine = named and words[0] in keep
            if not mine:
                line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def offsets(folder, samples):
    deck = (folder / "run.sp").read_text()
    if ".option seed=" not in deck:
        fail(f"{folder / 'run.sp'} sets no seed")
    values = []
    for seed in range(1, samples + 1):
        (folder / "run.sp").write_text(re.sub(r"\.option seed=\d+", f".option seed={seed}", deck))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=600)
        found = FIGURE.findall(result.stdout)
        if result.returncode != 0 or len(found) != 1:
            fail(f"seed {seed} in {folder} gave no vos_mv:\n{result.stdout[-2000:]}")
        values.append(float(found[0]))
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "offset_breakdown")
    args = parser.parse_args()
    if args.samples < 3:
        fail("--samples must be at least 3")

    out = args.out.resolve()
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    sample, spiceinit = base_run(out)
    cells = (sample / "cells.spice").read_text()

    cases = list(GROUPS.items()) + [("every other device", "rest"), ("all devices", "all")]
    rows = []
    for name, keep in cases:
        folder = out / re.sub(r"\W+", "_", name).strip("_")
        shutil.copytree(sample, folder)
        shutil.copy(spiceinit, folder / ".spiceinit")
        (folder / "cells.spice").write_text(mask_cells(cells, keep))
        rows.append((name, sigma(offsets(folder, args.samples))))

    # Each case draws its own samples, so the shares add up only to within their sampling error
    # (about 13% of each sigma at 30 seeds).
    report = [f"| Group | Offset sigma, {args.samples} seeds, tt, schematic |", "|---|---|"]
    report += [f"| {name} | {value:.3f} mV |" for name, value in rows]
    root_sum = math.sqrt(sum(value ** 2 for _, value in rows[:-1]))
    report += [f"| root sum of the groups above | {root_sum:.3f} mV |"]
    text = "\n".join(report) + "\n"
    (out / "breakdown.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
