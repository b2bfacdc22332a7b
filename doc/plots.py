#!/usr/bin/env python3

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasError, read_ac, read_wrdata  # noqa: E402

CONFIG = "signoff/cuedrive.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange",
           "ff_cold": "tab:cyan", "ff_hot": "tab:red"}
SIZE = (6.4, 4.2)  # inches at 100 dpi
DPI = 100
STEP_WINDOW = 1.5e-6  # shown after each input step
STEP_TIMES = (2e-6, 8e-6)  # the step bench's input edges


class PlotError(Exception):
    pass


# SIMULATIONS

def simulations(work):
    runs = [("loop", corner, work / f"loop_{corner}", ["--at", "gain=1", "--at", "cload=100p"])
            for corner in CORNERS]
    runs += [("step", corner, work / f"step_{corner}", []) for corner in CORNERS]
    runs.append(("noise", "tt", work / "noise_tt", []))
    return runs


def simulate(run, signoff):
    bench, corner, out, extra = run
    command = [signoff, "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)] + extra
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out.parent / f"{out.name}.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise PlotError(f"{' '.join(command)} exited with {result.returncode}: " + " | ".join(tail))
    return run


def run_all(runs, signoff, jobs):
    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for run, future in [(run, pool.submit(simulate, run, signoff)) for run in runs]:
            try:
                future.result()
                print(f"ran {run[0]} at {run[1]}")
            except PlotError as error:
                failures.append(str(error))
    if failures:
        raise PlotError("; ".join(failures))


# DATA

def only_file(out, bench, name):
    found = sorted((out / "spec" / bench).glob(f"*/{name}"))
    if len(found) != 1:
        raise PlotError(f"expected one {name} under {out / 'spec' / bench}, found {len(found)}")
    return found[0]


def loop_data(out):
    data = read_ac(only_file(out, "loop", "loop.dat"))
    if len(data.signals) != 1:
        raise PlotError(f"{data.path} holds {len(data.signals)} vectors, expected the loop gain alone")
    return data.frequency, data.signals[0]


def step_data(out):
    wave = read_wrdata(only_file(out, "step", "step.dat"))
    if len(wave.signals) != 1:
        raise PlotError(f"step.dat under {out} holds {len(wave.signals)} signals, expected v(out)")
    return wave.time, wave.signals[0]


def noise_data(out):
    path = only_file(out, "noise", "noise.dat")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} is not a numeric table: {error}") from None
    if table.shape[0] < 10 or table.shape[1] != 2:
        raise PlotError(f"{path} has {table.shape[0]} rows of {table.shape[1]} columns, "
                        "expected frequency and density")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1] <= 0):
        raise PlotError(f"{path} holds a density that is not a positive number")
    return table[:, 0], table[:, 1]


# PLOTS

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > 100_000:
        raise PlotError(f"{path} is {size} bytes, above 100 kB")
    print(f"wrote {path} ({size // 1000} kB)")


def plot_loop(work, path):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner in CORNERS:
        frequency, loop = loop_data(work / f"loop_{corner}")
        phase = np.degrees(np.unwrap(np.angle(loop)))
        gain_axis.semilogx(frequency, 20 * np.log10(np.abs(loop)), color=COLOURS[corner], label=corner)
        phase_axis.semilogx(frequency, phase, color=COLOURS[corner])
    gain_axis.axhline(0, color="grey", linewidth=0.5)
    phase_axis.axhline(-180, color="grey", linewidth=0.5)
    gain_axis.set_ylabel("loop gain (dB)")
    gain_axis.set_ylim(-60, 130)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_ylim(-270, 30)
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(fontsize=8, ncol=3, loc="upper right")
    gain_axis.set_title("Loop gain, gain 1, 100 pF, extracted core", fontsize=10)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="major", linewidth=0.3)
    save(figure, path)


def plot_step(work, path):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=SIZE)
    for corner in CORNERS:
        time, out = step_data(work / f"step_{corner}")
        for axis, start in zip(axes, STEP_TIMES):
            shown = (time >= start - 0.1e-6) & (time <= start + STEP_WINDOW)
            if np.count_nonzero(shown) < 10:
                raise PlotError(f"step.dat at {corner} does not cover {start * 1e6:g} us")
            axis.plot((time[shown] - start) * 1e6, out[shown], color=COLOURS[corner], label=corner)
    axes[0].set_title("0.8 V to 1.8 V", fontsize=10)
    axes[1].set_title("1.8 V to 0.8 V", fontsize=10)
    axes[0].set_ylabel("out (V)")
    for axis in axes:
        axis.set_xlabel("time after the input step (us)")
        axis.grid(True, linewidth=0.3)
    axes[1].legend(fontsize=8, loc="upper right")
    figure.suptitle("Step response, gain 1, 100 pF, refresh at 50 MHz, extracted core", fontsize=10)
    save(figure, path)


def plot_noise(work, path):
    frequency, density = noise_data(work / "noise_tt")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency, density * 1e9, color="black")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.set_title("Output noise density, tt, gain 1, 100 pF, refresh stopped, extracted core",
                   fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="Simulate and draw the datasheet's plots.")
    parser.add_argument("--work", default="build/plots", help="folder for the simulations")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    parser.add_argument("--no-sim", action="store_true", help="draw from the runs already in --work")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    args = parser.parse_args()

    work = ROOT / args.work
    out = ROOT / args.out
    try:
        if not args.no_sim:
            run_all(simulations(work), args.signoff, args.jobs)
        out.mkdir(parents=True, exist_ok=True)
        plot_loop(work, out / "loop_gain.png")
        plot_step(work, out / "step.png")
        plot_noise(work, out / "noise_density.png")
    except (PlotError, MeasError, OSError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
