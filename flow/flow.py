#!/usr/bin/env python3

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
PLATFORM = "ihp-sg13g2"
DESIGN = "cuedrive_ctrl"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
SETUP_WARNING = re.compile(r"^Warning: There (?:is|are) \d+ .*$", re.MULTILINE)


class FlowError(Exception):
    pass


# REPORT PARSING
def parse_slacks(text, corner):
    found = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in found:
            raise FlowError(f"{corner}: two 'worst slack {kind}' lines in the timing report")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"{corner}: worst slack {kind} is not a number: {value!r}") from None
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{corner}: no 'worst slack {kind}' line in the timing report")
        if abs(found[kind]) == float("inf") or found[kind] != found[kind]:
            raise FlowError(f"{corner}: worst slack {kind} is {found[kind]}, so no path was timed")
    return found["max"], found["min"]


def check_constraints(text, corner):
    warnings = SETUP_WARNING.findall(text)
    if warnings:
        raise FlowError(f"{corner}: the constraints leave paths untimed: " + "; ".join(warnings))


def read_metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not valid JSON: {error}") from None


def metric(metrics, key, source):
    if key not in metrics:
        raise FlowError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source}: {key} is not a number: {value!r}")
    return value


def route_violations(metrics, source="route metrics"):
    count = metric(metrics, "detailedroute__route__drc_errors", source)
    if count < 0 or count != int(count):
        raise FlowError(f"{source}: violation count {count} is not a count")
    return int(count)


def design_size(metrics, source="final metrics"):
    area = metric(metrics, "finish__design__instance__area__stdcell", source)
    cells = metric(metrics, "finish__design__instance__count__stdcell", source)
    core = metric(metrics, "finish__design__core__area", source)
    die = metric(metrics, "finish__design__die__area", source)
    if area <= 0 or cells <= 0 or core < area or die < core:
        raise FlowError(f"{source}: cell area {area}, {cells} cells, core area {core} and die "
                        f"area {die} do not describe a placed block")
    return area, int(cells), core, die


# FLOW
def run(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        lines = Path(log).read_text().splitlines()[-30:]
        raise FlowError(f"{command[0]} failed with exit code {result.returncode} "
                        f"(see {log}):\n" + "\n".join(lines))


def build(flow_home):
    environment = dict(os.environ, TMPDIR="/tmp")
    run(["make", "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}",
         f"DESIGN_CONFIG={HERE / 'config.mk'}", "WORK_HOME=.", "finish"],
        "flow.log", environment)


def time_corner(results, flow_home, corner):
    liberty = flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIBERTY=str(liberty))
    log = f"timing_{corner}.log"
    run(["openroad", "-exit", "-no_init", str(HERE / "timing.tcl")], log, environment)
    text = Path(log).read_text()
    check_constraints(text, corner)
    return parse_slacks(text, corner)


def figures(flow_home):
    results = Path("results") / PLATFORM / DESIGN / "base"
    logs = Path("logs") / PLATFORM / DESIGN / "base"
    values = {}
    for corner in ("slow", "fast"):
        setup, hold = time_corner(results, flow_home, corner)
        values[f"setup_{corner}_ns"] = setup
        values[f"hold_{corner}_ns"] = hold
    values["route_violations"] = route_violations(read_metrics(logs / "5_2_route.json"),
                                                  str(logs / "5_2_route.json"))
    area, cells, core, die = design_size(read_metrics(logs / "6_report.json"),
                                         str(logs / "6_report.json"))
    values["area_um2"] = area
    values["core_area_um2"] = core
    values["die_area_um2"] = die
    values["cells"] = cells
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Place and route the cuedrive control logic and print its figures")
    parser.add_argument("work", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--report-only", action="store_true",
                        help="print the figures of a finished run without running the flow")
    args = parser.parse_args(argv)

    try:
        if not args.work:
            raise FlowError("no run folder: give one or set SIGNOFF_DIR")
        flow_home = Path(os.environ.get("FLOW_HOME", ""))
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"FLOW_HOME ({flow_home}) holds no OpenROAD-flow-scripts Makefile")
        work = Path(args.work)
        if args.report_only and not work.is_dir():
            raise FlowError(f"{work} is not a folder")
        work.mkdir(parents=True, exist_ok=True)
        os.chdir(work)
        if not args.report_only:
            build(flow_home)
        values = figures(flow_home)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
