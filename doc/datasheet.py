#!/usr/bin/env python3

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
RUN_ERROR = re.compile(r"^\s*(ERROR|Error|error:|Fatal|FATAL)|\w+: error:|simulation\(s\) aborted|"
                       r"Timestep too small")
MARKER = re.compile(r"\{\{(\w+)\}\}")
NOT_IN_RUN = "not in this run"

UNITS = {"db": "dB", "dbc": "dBc", "deg": "deg", "mhz": "MHz", "hz": "Hz", "us": "us", "ns": "ns",
         "uv": "uV", "mv": "mV", "v": "V", "ua": "uA", "pct": "%", "kohm": "kOhm", "um2": "um2"}
# Figures whose names carry no unit
NAMED_UNITS = {"vpp_out": "V", "dc_out": "V", "vpp_t4": "V", "dc_t4": "V", "thd_dbc_out": "dBc",
               "idd_ref": "A"}

# Command benches have no netlist of the driver in their run folders.
COMMAND_VIEWS = {"model": "Verilog-A model", "rtl": "RTL in Icarus", "flow": "OpenROAD flow"}

# FIGURES OF INTEREST BEYOND THE ROWS
FURTHER = [
    ("loop", "dc_loop_db", "DC loop gain at 0.1 Hz, gain 1, 100 pF", {"gain": "1", "cload": "100p"}),
    ("loop", "dc_loop_db", "DC loop gain at 0.1 Hz, gain 8, 75 and 125 pF", {"gain": "8"}),
    ("loopfit", "pair_mhz", "Complex pole pair of the loop gain (fit), gain 1, 100 pF",
     {"gain": "1", "cload": "100p"}),
    ("loopfit", "pair_zeta", "Damping of the pole pair (fit), gain 1, 100 pF", {"gain": "1", "cload": "100p"}),
    ("loopfit", "zero_mhz", "Zero of the loop gain (fit), gain 1, 100 pF", {"gain": "1", "cload": "100p"}),
    ("thd", "hd2_dbc", "HD2, 5 kHz, 2 Vpp, gain 4, 100 pF, refresh running at 50 MHz", {"gain": "4"}),
    ("thd", "hd3_dbc", "HD3, 5 kHz, 2 Vpp, gain 4, 100 pF, refresh running at 50 MHz", {"gain": "4"}),
    ("thd", "hd2_dbc", "HD2, 1 kHz, 1 Vpp, gain 1, 100 pF, refresh stopped", {"gain": "1"}),
    ("thd", "hd3_dbc", "HD3, 1 kHz, 1 Vpp, gain 1, 100 pF, refresh stopped", {"gain": "1"}),
    ("step", "settle_rise_us", "Settling to 0.1 %, rising 1 V step, gain 1, 100 pF", {}),
    ("step", "settle_fall_us", "Settling to 0.1 %, falling 1 V step, gain 1, 100 pF", {}),
    ("overload", "recover_high_us", "Recovery after 20 us of overdrive high, gain 8", {}),
    ("overload", "recover_low_us", "Recovery after 20 us of overdrive low, gain 8", {}),
    ("ripple", "peak_uv", "Peak refresh ripple on out, gain 8, refresh at 50 MHz", {}),
    ("startup", "hold_us", "Hold after reset release, 50 MHz clock", {}),
    ("thd_floor", "ladder_unit_kohm", "Ladder unit resistance", {}),
]
NOISE = [("noise", "vn_out_uv", "Output noise, rms, gain 1, 100 pF, 10 Hz to 100 kHz", {}),
         ("noise", "dr_db", "Dynamic range of a 1 Vpp sine against that noise", {})]

# The loop fit's deck prints the loop bench's figures again.
REPEATS = {("loopfit", name) for name in ("dc_loop_db", "gm_db", "pm_deg", "ugf_mhz")}

PLOTS = [
    ("plots/loop_gain.png", "loop gain and phase",
     "Loop gain and phase at gain 1, 100 pF, at the five corners. `make plots`, which runs "
     "`signoff sim signoff/cuedrive.toml loop --corner X --at gain=1 --at cload=100p` for each "
     "corner; extracted core with schematic neighbours."),
    ("plots/step.png", "step response",
     "Response to the 0.8 V to 1.8 V input step and back, gain 1, 100 pF, with the refresh running "
     "at 50 MHz, at the five corners. `make plots`, which runs "
     "`signoff sim signoff/cuedrive.toml step --corner X`; extracted core with schematic neighbours."),
    ("plots/noise_density.png", "output noise density",
     "Output noise density at tt, gain 1, 100 pF, with the refresh stopped in its sharing state. "
     "`make plots`, which runs `signoff sim signoff/cuedrive.toml noise --corner tt` and reads the "
     "density that the noise bench writes; extracted core with schematic neighbours. The refresh's "
     "switch noise is not in it (see Noise)."),
    ("plots/thd_amplitude.png", "THD against amplitude",
     "THD against output amplitude from the Verilog-A model, drawn by the model's own make target; "
     "model view."),
    ("../layout/cuedrive_core.png", "core layout",
     "The drawn core (`make layout-png`, from the GDS that `make layout` draws)."),
]


class DatasheetError(Exception):
    pass


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


@dataclass
class Run:
    folder: Path
    corner: str | None
    params: dict
    figures: dict
    error: str | None
    view: str


@dataclass
class Sources:
    missing: list = field(default_factory=list)

    def need(self, what):
        self.missing.append(what)


# NUMBERS

def same_value(first, second):
    try:
        return math.isclose(float(first), float(second), rel_tol=1e-9)
    except ValueError:
        return str(first).lower() == str(second).lower()


def matches(params, wanted):
    for key, value in wanted.items():
        choices = value if isinstance(value, list) else [value]
        if key not in params or not any(same_value(params[key], choice) for choice in choices):
            return False
    return True


def summary(values):
    """(least, typical values, greatest) over (corner, value) pairs; a tt-only set has no spread.

    A run with no corner (a bench with no_corners) counts as typical.
    """
    typical = [value for corner, value in values if corner in ("tt", None)]
    if not values:
        return None, [], None
    numbers = [value for _, value in values]
    if len(typical) == len(values):
        return None, typical, None
    return min(numbers), typical, max(numbers)


def worst(values, kind):
    """The value nearest its limit: the least for a lower limit, the greatest for an upper one."""
    if not values:
        return None
    return min(values) if kind == "min" else max(values)


def number(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    if abs(value) >= 1000:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def typical_text(values):
    if not values:
        return ""
    if len(values) == 1 or min(values) == max(values):
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def unit_of(name):
    if name in NAMED_UNITS:
        return NAMED_UNITS[name]
    if "_per_" in name:
        top, bottom = name.rsplit("_per_", 1)
        return f"{unit_of(top)}/{UNITS.get(bottom.lower(), bottom)}" if unit_of(top) else ""
    if name.endswith("_v_us"):
        return "V/us"
    suffix = name.rsplit("_", 1)[-1].lower()
    return UNITS.get(suffix, "") if "_" in name else ""


# READING THE RUN

def read_figures(path, figures):
    """Add the lines 'name = number' of one log to figures, each name to its list of values.

    A measure that found nothing prints 'name = failed', which gives no value. Any other line of
    that form without a number is an error.
    """
    for count, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        found = FIGURE_LINE.match(line)
        if not found or found[2].strip() == "failed":
            continue
        value = found[2].strip()
        if not re.fullmatch(NUMBER, value):
            raise DatasheetError(f"{path}, line {count}: '{line.strip()[:80]}' is not 'name = number'")
        figures.setdefault(found[1], []).append(float(value))
    return figures


def run_error(path):
    if not path.exists():
        return None
    for line in path.read_text(errors="replace").splitlines():
        if RUN_ERROR.search(line):
            return line.strip()[:160]
    return None


def split_folder(name, corners, keys):
    """Corner and parameters from a run folder's name such as ss_hot_cload_100p_gain_1."""
    corner = next((each for each in sorted(corners, key=len, reverse=True)
                   if name == each or name.startswith(each + "_")), None)
    rest = name[len(corner) + 1:] if corner else name
    params = {}
    if rest:
        pattern = "|".join(re.escape(key) for key in sorted(keys, key=len, reverse=True))
        pairs = re.findall(rf"({pattern})_(.+?)(?=_(?:{pattern})_|$)", rest) if pattern else []
        if pairs and "_".join(f"{key}_{value}" for key, value in pairs) == rest:
            params = dict(pairs)
        else:
            params = {"run": rest}
    return corner, params


def folder_view(folder, bench, command):
    cells = folder / "cells.spice"
    extracted = cells.exists() and "extracted by" in cells.read_text(errors="replace")
    if command:
        view = COMMAND_VIEWS.get(bench, "command bench")
        return f"{view} and extracted core" if extracted else view
    if not cells.exists():
        return "unknown view"
    return "extracted core" if extracted else "schematic"


def read_bench(spec, bench, corners, keys, command=False):
    """Every run folder of a bench; a deck writes run.log and post.log, a command command.log."""
    runs = []
    for folder in sorted(path for path in (spec / bench).iterdir() if path.is_dir()):
        figures, error = {}, None
        for log in ("run.log", "post.log", "command.log"):
            if (folder / log).exists():
                read_figures(folder / log, figures)
                error = error or run_error(folder / log)
        if not (folder / "run.log").exists() and not (folder / "command.log").exists():
            error = "no run.log or command.log"
        corner, params = split_folder(folder.name, corners, keys)
        runs.append(Run(folder, corner, params, figures, error, folder_view(folder, bench, command)))
    return runs


def read_report(path, sources):
    if not path.exists():
        sources.need(f"{shown(path)} (the run's report)")
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None


def read_values(path, sources):
    if not path.exists():
        sources.need(f"{shown(path)} (the run's row values)")
        return None
    values = {}
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no columns row, where and value")
        for count, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}, line {count}: value {entry['value']!r} is not a number") from None
            corner = entry["where"].split()[0].rstrip(",") if entry["where"].strip() else ""
            values.setdefault(entry["row"], []).append((corner, value, entry["where"]))
    return values


def read_config(path):
    merged = {"corner": [], "spec": [], "bench": []}
    seen = set()

    def load(file):
        if file in seen:
            return
        seen.add(file)
        try:
            data = tomllib.loads((ROOT / file).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read the configuration {file}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            load(include)
        for key in merged:
            merged[key] += data.get(key, [])

    load(path)
    return merged


def read_pending(path):
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    rows, others = {}, {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            rows[parts[2]] = reason.strip()
        else:
            others[key] = reason.strip()
    return rows, others


def gist(reason):
    """The first clause of a pending reason, or the part before its colon when that runs long."""
    clause = reason.split(";")[0].strip()
    if len(clause) > 200:
        clause = clause.split(":")[0].strip()
    return clause


# TABLES

def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


def limit_text(row, unit):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    text = " and ".join(parts)
    return f"{text} {unit}".strip() + (" (stretch)" if row.get("stretch") else "")


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


class Datasheet:

    def __init__(self, run, core, config, pending, plots, partial):
        self.run_name, self.core_name = str(run), str(core)
        self.run, self.core = ROOT / run, ROOT / core
        self.partial = partial
        self.sources = Sources()
        self.config = read_config(config)
        self.config_path = config
        self.corners = [corner["name"] for corner in self.config["corner"]]
        self.pending_rows, self.pending_other = read_pending(pending)
        self.plots = plots
        self.report = read_report(self.run / "report.json", self.sources)
        self.values = read_values(self.run / "spec" / "values.csv", self.sources)
        self.core_report = read_report(self.core / "report.json", self.sources)
        self.benches = self.read_benches()

    def read_benches(self):
        keys = {"sample"}
        for row in self.config["spec"]:
            keys |= set(row.get("at", {}))
        commands = {bench["name"] for bench in self.config["bench"] if "command" in bench}
        names = [bench["name"] for bench in self.config["bench"]]
        names += [row["figure"].split(".")[0] for row in self.config["spec"] if "." in row.get("figure", "")]
        benches = {}
        for name in dict.fromkeys(names):
            folder = self.run / "spec" / name
            runs = (read_bench(self.run / "spec", name, self.corners, keys, name in commands)
                    if folder.is_dir() else [])
            benches[name] = runs
            if not any(run.figures for run in runs):
                self.missing_bench(name)
        return benches

    def missing_bench(self, name):
        what = f"{shown(self.run / 'spec' / name)}/*/run.log or command.log (figures of bench {name})"
        if what not in self.sources.missing:
            self.sources.need(what)

    def good_runs(self, bench, wanted=None, corners=None, every=False):
        return [run for run in self.benches.get(bench, [])
                if (every or run.error is None) and "sample" not in run.params
                and (wanted is None or matches(run.params, wanted))
                and (corners is None or run.corner is None or run.corner in corners)]

    def view(self, bench):
        views = sorted({run.view for run in self.benches.get(bench, [])})
        return " and ".join(views) if views else ""

    def source(self, bench):
        view = self.view(bench)
        return f"{bench}, {view}" if view else bench

    # ROWS

    def row_values(self, row):
        if self.values is not None and self.values.get(row["name"]):
            return [(corner, value) for corner, value, _ in self.values[row["name"]]], False
        bench, figure = row["figure"].split(".", 1)
        runs = self.good_runs(bench, row.get("at", {}), row.get("corners"))
        return [(run.corner, value) for run in runs for value in run.figures.get(figure, [])], True

    def row_item(self, name):
        if not self.report:
            return None
        items = self.report.get("checks", {}).get("spec", {}).get("items", [])
        return next((item for item in items if item.get("name") == name), None)

    def rows(self):
        lines, open_rows = [], []
        for row in self.config["spec"]:
            bench = row["figure"].split(".")[0]
            unit = row.get("unit", "")
            values, from_logs = self.row_values(row)
            least, typical, greatest = summary(values)
            kind = "min" if "min" in row else "max"
            typical_value = worst(typical, kind)
            status = self.row_status(row, values, from_logs, open_rows)
            if from_logs and values:
                total = len(self.good_runs(bench, row.get("at", {}), row.get("corners"), every=True))
                status += f", figures from {len(values)} of {total} runs"
            present = bool(self.benches.get(bench))
            cells = ([number(least), number(typical_value), number(greatest)] if values
                     else [NOT_IN_RUN if not present else "", "", ""])
            lines.append([f"{row.get('about', row['name'])} (`{row['name']}`)", *cells, unit,
                          limit_text(row, unit), status, self.source(bench) if present else bench])
        return lines, open_rows

    def row_status(self, row, values, from_logs, open_rows):
        name = row["name"]
        kind = "min" if "min" in row else "max"
        if row.get("stretch") and name not in self.pending_rows:
            if not values:
                return "stretch, no figure"
            return "stretch, met" if meets(row, worst([v for _, v in values], kind)) else "stretch, missed"
        item = self.row_item(name)
        if item is not None and item["status"] == "pass" and not from_logs:
            return "met"
        if name in self.pending_rows:
            open_rows.append((name, self.pending_rows[name]))
            return f"not met, open ({len(open_rows)})"
        if item is None:
            return NOT_IN_RUN
        if item["status"] == "fail":
            return "not met"
        return f"no figure: {item.get('text', 'no value').split(':')[0]}"

    # OTHER FIGURES

    def figure_line(self, bench, figure, label, wanted):
        if not self.benches.get(bench):
            self.missing_bench(bench)
            return [label, NOT_IN_RUN, "", "", unit_of(figure), bench]
        runs = [run for run in self.good_runs(bench, wanted) if figure in run.figures]
        if not runs:
            if self.benches.get(bench) and any(figure in run.figures for run in self.benches[bench]):
                return [label, "no figure", "", "", unit_of(figure), self.source(bench)]
            raise DatasheetError(f"bench {bench} printed no {figure} in {self.run / 'spec' / bench}")
        least, typical, greatest = summary([(run.corner, value) for run in runs for value in run.figures[figure]])
        return [label, number(least), typical_text(typical), number(greatest), unit_of(figure),
                self.source(bench)]

    def further(self, entries):
        header = ["Figure", "Min", "Typ", "Max", "Unit", "Source"]
        return table(header, [self.figure_line(*entry) for entry in entries])

    def others(self):
        covered = {tuple(row["figure"].split(".", 1)) for row in self.config["spec"] if "." in row["figure"]}
        covered |= {(bench, figure) for bench, figure, _, _ in FURTHER + NOISE} | REPEATS
        covered |= {("flow", "area_um2"), ("flow", "cells")}
        lines = []
        for bench, runs in self.benches.items():
            names = dict.fromkeys(name for run in runs if run.error is None and "sample" not in run.params
                                  for name in run.figures)
            for name in names:
                if (bench, name) in covered:
                    continue
                line = self.figure_line(bench, name, f"`{name}`", None)
                lines.append([bench] + line[:5])
        return table(["Bench", "Figure", "Min", "Typ", "Max", "Unit"], lines)

    # AREA

    def core_area(self):
        if not self.core_report:
            return None, str(self.core / "report.json")
        figures = dict(self.core_report.get("figures", {}))
        for check in self.core_report.get("checks", {}).values():
            figures.update({name: entry.get("value") for name, entry in check.get("figures", {}).items()})
        found = [name for name in figures if name.endswith("cuedrive_core.area_um2")]
        found = found or [name for name in figures if name.endswith("area_um2")]
        if not found:
            raise DatasheetError(f"{self.core / 'report.json'} holds no area_um2 figure")
        value = figures[found[0]]
        if isinstance(value, dict):
            value = value.get("value")
        return float(value), found[0]

    def area(self):
        area, name = self.core_area()
        if area is None:
            lines = [["Analog core, cuedrive_core", NOT_IN_RUN, NOT_IN_RUN]]
        else:
            lines = [["Analog core, cuedrive_core", f"{number(area)} um2",
                      f"figure {name} of `signoff run signoff/cuedrive_core.toml` ({self.core_name}), drawn core"]]
        flow = self.good_runs("flow")
        for figure, label, unit in (("area_um2", "Control logic, cuedrive_ctrl", " um2"),
                                    ("cells", "Control logic, standard cells", " cells")):
            values = [value for run in flow for value in run.figures.get(figure, [])]
            if not self.benches.get("flow"):
                self.missing_bench("flow")
                lines.append([label, NOT_IN_RUN, NOT_IN_RUN])
            elif not values:
                raise DatasheetError(f"bench flow printed no {figure} in {self.run / 'spec' / 'flow'}")
            else:
                lines.append([label, number(values[0]) + unit,
                              f"figure flow.{figure} of the run above, OpenROAD flow on sg13g2 cells"])
        return table(["Block", "Area", "Source"], lines)

    # PLOTS

    def plot_list(self):
        parts = []
        for path, title, caption in PLOTS:
            if not (self.plots / path).exists():
                self.sources.need(f"{shown((self.plots / path).resolve())} (plot)")
                parts.append(f"{caption} Not in this run: the file is not there yet.")
                continue
            parts.append(f"![{title}]({path})\n\n{caption}")
        return "\n\n".join(parts)

    # WHOLE DOCUMENT

    def run_text(self):
        if not self.report:
            return f"The run in {self.run_name} has no report.json ({NOT_IN_RUN})."
        corners = ", ".join(f"{corner['name']} ({corner['vdd']:.1f} V, {corner['temp']:g} C"
                            + (f", {corner['res']} resistors and capacitors" if "res" in corner else "") + ")"
                            for corner in self.config["corner"])
        schematic = sorted(bench for bench, runs in self.benches.items()
                           if runs and all(run.view == "schematic" for run in runs))
        plain = (f" Bench {', '.join(schematic)} simulates schematics alone." if schematic else "")
        return (f"Every figure below comes from `signoff run {self.config_path}` (run folder "
                f"{self.run_name}, verdict {self.report.get('verdict', 'unknown')}), at the corners "
                f"{corners}. Min and Max span every corner and condition of a row, and Typ is the tt "
                "figure nearest the limit. A row run at tt alone has no Min or Max. The Source column "
                "names the bench and its view. Where it reads extracted core, the bench simulates the "
                "core as extracted from its layout, with bias, ladder, gates, shifters and load from "
                "their schematics." + plain)

    def open_text(self, open_rows):
        lines = [f"{count}. `{name}`: {gist(reason)}." for count, (name, reason) in enumerate(open_rows, 1)]
        others = [f"- `{key}`: {gist(reason)}." for key, reason in self.pending_other.items()]
        text = "Rows not met, from the project's pending list:\n\n" + "\n".join(lines)
        if others:
            text += "\n\nParts of the project still open on the same list:\n\n" + "\n".join(others)
        return text

    def header(self, command):
        if self.report:
            stamp = datetime.fromtimestamp((self.run / "report.json").stat().st_mtime, timezone.utc)
            what = f"report.json of {stamp:%Y-%m-%d %H:%M} UTC"
        else:
            what = "no report.json"
        draft = " Partial draft: parts missing from the run read 'not in this run'." if self.partial else ""
        return (f"<!-- Generated by `{command}` from the sign-off run of {self.config_path} in "
                f"{self.run_name} ({what}). Edit doc/datasheet.in.md or doc/datasheet.py, not this file."
                f"{draft} -->")

    def render(self, template, command):
        rows, open_rows = self.rows()
        header = ["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Status", "Source"]
        parts = {
            "run": self.run_text(),
            "rows": table(header, rows),
            "open": self.open_text(open_rows),
            "further": self.further(FURTHER),
            "noise": self.further(NOISE),
            "area": self.area(),
            "plots": self.plot_list(),
            "other": self.others(),
        }
        parts["header"] = self.header(command)
        if self.sources.missing and not self.partial:
            raise DatasheetError("missing from the run (--partial writes 'not in this run' in their place):\n"
                                 + "\n".join(f"  {item}" for item in self.sources.missing))
        used = set(MARKER.findall(template))
        if used != set(parts):
            raise DatasheetError(f"the template's markers {sorted(used)} differ from {sorted(parts)}")
        return MARKER.sub(lambda found: parts[found[1]], template)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off run.")
    parser.add_argument("run", nargs="?", default="build/signoff/cuedrive", help="run folder")
    parser.add_argument("--core", default="build/signoff/cuedrive_core", help="the core's run folder")
    parser.add_argument("--config", default="signoff/cuedrive.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--partial", action="store_true",
                        help="write 'not in this run' for missing parts rather than fail")
    args = parser.parse_args(argv)

    command = "python3 doc/datasheet.py " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        template = (ROOT / args.template).read_text()
        sheet = Datasheet(Path(args.run), Path(args.core), args.config, ROOT / args.pending,
                          ROOT / Path(args.out).parent, args.partial)
        text = sheet.render(template, command.strip())
        (ROOT / args.out).write_text(text)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    if sheet.sources.missing:
        print("not in this run:\n" + "\n".join(f"  {item}" for item in sheet.sources.missing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
