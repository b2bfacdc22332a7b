#!/usr/bin/env python3
import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "design" / "gmid_sweep.sp"

DEVICES = {
    "nmos": {
        "subckt": "sg13_hv_nmos",
        "lengths": [0.45, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0],
        "polarity": 1.0,
    },
    "pmos": {
        "subckt": "sg13_hv_pmos",
        "lengths": [0.40, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0],
        "polarity": -1.0,
    },
}
CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss_cold": ("mos_ss", -40.0),
    "ss_hot": ("mos_ss", 125.0),
    "ff_cold": ("mos_ff", -40.0),
    "ff_hot": ("mos_ff", 125.0),
}
WIDTH_UM = 10.0
VDS = 0.6
VGS_STOP = 1.8
VGS_STEP = 0.005
OPVARS = ["ids", "gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdd", "cbs", "cgsol", "cgdol",
          "cjs", "cjd", "sid", "sfl", "vth", "vdss"]
GMID_GRID = np.round(np.arange(2.0, 40.0 + 1e-9, 0.25), 4)
IDS_FLOOR = 1e-12
BOLTZMANN = 1.380649e-23


class TableError(Exception):
    pass


def instance_vector(index, device, name):
    return f"@n.x{index}.n{DEVICES[device]['subckt']}[{name}]"


def fill_deck(device, corner, output):
    spec = DEVICES[device]
    section, temp = CORNERS[corner]
    sign = spec["polarity"]
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    instances = "\n".join(
        f"X{i} d g 0 0 {spec['subckt']} w={WIDTH_UM}u l={length}u ng=1"
        for i, length in enumerate(spec["lengths"])
    )
    vectors = " ".join(
        instance_vector(i, device, name)
        for i in range(len(spec["lengths"]))
        for name in OPVARS
    )
    return TEMPLATE.read_text().format(
        device=spec["subckt"], corner=corner, models=models, section=section, temp=temp,
        instances=instances, vds=sign * VDS, vgs_stop=sign * VGS_STOP,
        vgs_step=sign * VGS_STEP, vectors=vectors, output=output,
    )


def run_sweep(device, corner, run_root, raw_root):
    folder = run_root / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    raw = raw_root / f"{device}_{corner}.dat"
    if raw.exists():
        raw.unlink()
    (folder / "sweep.sp").write_text(fill_deck(device, corner, raw.resolve()))
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", "sweep.sp"], cwd=folder, env=env,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    (folder / "sweep.log").write_text(result.stdout)
    if result.returncode != 0 or not raw.exists():
        raise TableError(f"ngspice failed for {device} at {corner} (exit {result.returncode}), "
                         f"see {folder / 'sweep.log'}")
    for line in result.stdout.splitlines():
        if line.lower().startswith("error"):
            raise TableError(f"ngspice reported '{line.strip()}' for {device} at {corner}, "
                             f"see {folder / 'sweep.log'}")
    return raw


# RAW DATA

def read_raw(path, device):
    if not path.exists():
        raise TableError(f"missing raw sweep {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise TableError(f"raw sweep {path} is empty")
    header = lines[0].split()
    try:
        rows = np.array([[float(v) for v in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise TableError(f"unparsable number in {path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise TableError(f"raw sweep {path} has rows of a different length than its header")
    expected_points = int(round(VGS_STOP / VGS_STEP)) + 1
    if rows.shape[0] != expected_points:
        raise TableError(f"raw sweep {path} has {rows.shape[0]} points, expected {expected_points}")
    if not np.all(np.isfinite(rows)):
        raise TableError(f"raw sweep {path} holds non-finite values")
    columns = {name.lower(): rows[:, i] for i, name in enumerate(header)}
    sweep = columns.get("v-sweep")
    if sweep is None:
        raise TableError(f"raw sweep {path} has no v-sweep column")
    data = {"vgs": np.abs(sweep)}
    for i in range(len(DEVICES[device]["lengths"])):
        for name in OPVARS:
            key = instance_vector(i, device, name).lower()
            if key not in columns:
                raise TableError(f"raw sweep {path} lacks {key}")
            data[(i, name)] = columns[key]
    return data


# TABLES

def tabulate_length(data, index, temp):
    width = WIDTH_UM * 1e-6
    ids = np.abs(data[(index, "ids")])
    gm = np.abs(data[(index, "gm")])
    vgs = data["vgs"]
    if ids[-1] < 1e-7 or gm[-1] <= 0:
        raise TableError(f"length index {index}: no drain current at the top of the sweep")
    usable = ids > IDS_FLOOR
    gmid = np.where(usable, gm / np.maximum(ids, IDS_FLOOR), 0.0)
    start = int(np.argmax(gmid))
    gmid = gmid[start:]
    if np.any(np.diff(gmid) >= 0):
        bad = start + int(np.argmax(np.diff(gmid) >= 0))
        raise TableError(f"length index {index}: gm/ID does not fall monotonically above "
                         f"its peak (at VGS {vgs[bad]:.3f} V)")
    picked = slice(start, None)

    def column(name):
        return data[(index, name)][picked]

    gds = np.abs(column("gds"))
    if np.any(gds <= 0):
        raise TableError(f"length index {index}: gds not positive")
    cgg = column("cgg") + column("cgsol") + column("cgdol")
    cgs = column("cgs") + column("cgsol")
    cgd = np.maximum(column("cgd"), 0.0) + column("cgdol")
    cdd = np.maximum(column("cdd"), 0.0) + column("cgdol") + column("cjd")
    csb = np.maximum(column("cbs"), 0.0) + column("cjs")
    gm_p = gm[picked]
    ids_p = ids[picked]
    kelvin = temp + 273.15
    quantities = {
        "id_w": ids_p / width,
        "gm_gds": gm_p / gds,
        "ft": gm_p / (2 * np.pi * cgg),
        "cgg_w": cgg / width,
        "cgs_w": cgs / width,
        "cgd_w": cgd / width,
        "cdd_w": cdd / width,
        "csb_w": csb / width,
        "gmb_gm": np.abs(column("gmb")) / gm_p,
        "vgs": vgs[picked],
        "vth": np.abs(column("vth")),
        "vdsat": np.abs(column("vdss")),
        "sid_w": np.abs(column("sid")) / width,
        "sfl_w": np.abs(column("sfl")) / width,
        "gamma": np.abs(column("sid")) / (4 * BOLTZMANN * kelvin * gm_p),
    }
    # np.interp needs a rising abscissa, and gm/ID falls along the sweep
    order = np.argsort(gmid)
    table = {}
    for name, values in quantities.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"length index {index}: non-finite {name}")
        row = np.interp(GMID_GRID, gmid[order], values[order], left=np.nan, right=np.nan)
        table[name] = row
    return table


def build(raw_root, out_root):
    arrays = {"gm_id": GMID_GRID}
    text = {}
    for device, spec in DEVICES.items():
        arrays[f"lengths/{device}"] = np.array(spec["lengths"])
        for corner, (_, temp) in CORNERS.items():
            data = read_raw(raw_root / f"{device}_{corner}.dat", device)
            rows = []
            for index, length in enumerate(spec["lengths"]):
                try:
                    rows.append(tabulate_length(data, index, temp))
                except TableError as error:
                    raise TableError(f"{device} {corner} L {length} um: {error}") from None
            for name in rows[0]:
                arrays[f"{device}/{corner}/{name}"] = np.vstack([row[name] for row in rows])
            text[f"{device}_{corner}"] = format_table(device, corner, spec["lengths"], rows)
    out_root.mkdir(parents=True, exist_ok=True)
    np.savez(out_root / "tables.npz", **arrays)
    for name, body in text.items():
        (out_root / f"{name}.txt").write_text(body)


def format_table(device, corner, lengths, rows):
    lines = [f"# {DEVICES[device]['subckt']} {corner}, W {WIDTH_UM} um, |VDS| {VDS} V, VSB 0; "
             "written by design/build_tables.py",
             f"{'L_um':>6} {'gm_id':>6} {'id_w_A/m':>10} {'gm_gds':>8} {'ft_MHz':>9} "
             f"{'cgg_w_fF/um':>11} {'vgs':>6} {'gamma':>6}"]
    for length, row in zip(lengths, rows):
        for k, gmid in enumerate(GMID_GRID):
            if np.isnan(row["id_w"][k]) or (gmid * 4) % 4:
                continue
            lines.append(f"{length:6.2f} {gmid:6.2f} {row['id_w'][k]:10.4g} {row['gm_gds'][k]:8.1f} "
                         f"{row['ft'][k] / 1e6:9.2f} {row['cgg_w'][k] * 1e9:11.3f} "
                         f"{row['vgs'][k]:6.3f} {row['gamma'][k]:6.3f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Sweep sg13_hv devices and build gm/ID tables")
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--no-run", action="store_true", help="build from existing raw sweeps")
    args = parser.parse_args()
    out_root = Path(args.out)
    raw_root = out_root / "raw"
    run_root = out_root / "run"
    raw_root.mkdir(parents=True, exist_ok=True)
    stale = out_root / "tables.npz"
    if stale.exists():
        stale.unlink()
    try:
        if not args.no_run:
            if "PDK_ROOT" not in os.environ:
                raise TableError("PDK_ROOT is not set")
            if shutil.which("ngspice") is None:
                raise TableError("ngspice not found")
            jobs = [(d, c) for d in DEVICES for c in CORNERS]
            with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
                list(pool.map(lambda job: run_sweep(job[0], job[1], run_root, raw_root), jobs))
        build(raw_root, out_root)
    except TableError as error:
        sys.exit(f"build_tables: {error}")
    print(f"build_tables: tables written to {out_root}")


if __name__ == "__main__":
    main()
