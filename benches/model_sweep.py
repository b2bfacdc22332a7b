#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
from meas import MeasError, modelfit, thd  # noqa: E402

GAINS = (1, 2, 4, 8)
FSIG = 5e3
AMPLITUDES = (0.1, 0.2, 0.5, 1.0, 1.5, 2.0, 2.4, 2.6)   # Vpp out
# With 1024 samples a period, the interpolated record showed a -125 dBc spur at tt, which 2048 removes.
LONG_PERIODS, LONG_POINTS = 64, 2048                    # coherent record of the long spectra
SPECTRUM_VPP = {1: 1.0, 2: 2.0, 4: 2.0, 8: 2.0}


def corner_of(folder):
    """Corner name, vdd and temperature from the header that signoff wrote beside the card."""
    header = folder / "header.spice"
    card = folder / "model_card.spice"
    for path in (header, card):
        if not path.is_file():
            raise MeasError(f"{path}: no such file; run `make model-fit` first")
    text = header.read_text()
    vdd = re.search(r"^\.param vdd=(\S+)", text, re.M)
    temp = re.search(r"^\.temp (\S+)", text, re.M)
    if not (vdd and temp):
        raise MeasError(f"{header}: no .param vdd or .temp line")
    modelfit.read_card(card)
    return folder.name, float(vdd[1]), float(temp[1]), card


def amplitude_sweep(work, corner):
    name, vdd, temp, card = corner
    rows = []
    for gain in GAINS:
        for vpp in AMPLITUDES:
            deck = bench.model_deck(f"cuedrive model THD, gain {gain}, {vpp:g} Vpp", bench.sine(gain, FSIG, vpp),
                                    gain, bench.thd_body(FSIG, settle=2), card, vdd, temp)
            total, second, third = bench.harmonics(bench.run_thd(work, f"{name}_g{gain}_{vpp:g}", deck), FSIG)
            rows.append((gain, vpp, total, second, third))
    return rows


def long_spectrum(work, corner, gain):
    name, vdd, temp, card = corner
    vpp = SPECTRUM_VPP[gain]
    deck = bench.model_deck(f"cuedrive model long record, gain {gain}", bench.sine(gain, FSIG, vpp), gain,
                            bench.thd_body(FSIG, points=LONG_POINTS, settle=4, periods=LONG_PERIODS),
                            card, vdd, temp)
    wave = bench.run_thd(work, f"{name}_long_g{gain}", deck)
    result = thd(wave.signals[0], wave.step, FSIG, harmonics=9, periods=LONG_PERIODS)
    record = wave.signals[0][-LONG_PERIODS * LONG_POINTS:]
    spectrum = np.abs(np.fft.rfft(record)) * 2 / len(record)
    levels = 20 * np.log10(np.maximum(spectrum, 1e-30) / result.amplitude)
    bins = np.arange(len(levels))
    others = (bins > 0) & (bins % LONG_PERIODS != 0)
    floor = float(np.median(levels[others]))
    spur = float(np.max(levels[others]))
    return vpp, result, floor, spur, bins * FSIG / LONG_PERIODS, levels


def plot(path, title, panels, xlabel, ylabel, log_x=False):
    """One panel a corner, each a list of (label, x, y)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, len(panels), figsize=(3.0 * len(panels), 3.4), dpi=80, sharey=True,
                                squeeze=False)
    for axis, (corner, series) in zip(axes[0], panels.items()):
        for label, x, y in series:
            axis.plot(x, y, marker="o" if len(x) < 50 else None, markersize=3, linewidth=1, label=label)
        if log_x:
            axis.set_xscale("log")
        axis.set_xlabel(xlabel)
        axis.set_title(corner, fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel(ylabel)
    axes[0][0].legend(fontsize=7)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="THD against amplitude and long spectra of the fitted model")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("folders", type=Path, nargs="+", help="model bench run folders with model_card.spice")
    options = parser.parse_args()
    if not bench.OSDI.is_file():
        raise MeasError(f"{bench.OSDI} is missing; run `make build/model/cuedrive.osdi`")
    corners = [corner_of(folder.resolve()) for folder in options.folders]
    work = options.out.resolve() / "sweeps"
    work.mkdir(parents=True, exist_ok=True)

    # THD AGAINST AMPLITUDE
    panels = {}
    with open(options.out / "thd_amplitude.csv", "w") as table:
        table.write("corner,gain,vpp_out,thd_dbc,hd2_dbc,hd3_dbc\n")
        for corner in corners:
            rows = amplitude_sweep(work, corner)
            for gain, vpp, total, second, third in rows:
                table.write(f"{corner[0]},{gain},{vpp:g},{total:.3f},{second:.3f},{third:.3f}\n")
            panels[corner[0]] = [(f"gain {gain}", *zip(*[(row[1], row[2]) for row in rows if row[0] == gain]))
                                 for gain in GAINS]
    plot(options.out / "thd_amplitude.png", "cuedrive model, THD at 5 kHz, 100 pF", panels,
         "output amplitude (Vpp)", "THD (dBc)", log_x=True)

    # LONG SPECTRA
    spectra = {}
    with open(options.out / "spectra.csv", "w") as table:
        table.write("corner,gain,vpp_out,thd_dbc,hd2_dbc,hd3_dbc,hd4_dbc,hd5_dbc,floor_dbc,spur_dbc\n")
        for corner in corners:
            for gain in GAINS:
                vpp, result, floor, spur, frequency, levels = long_spectrum(work, corner, gain)
                orders = ",".join(f"{result.harmonics_dbc[order]:.2f}" for order in (2, 3, 4, 5))
                table.write(f"{corner[0]},{gain},{vpp:g},{result.thd_dbc:.3f},{orders},{floor:.2f},{spur:.2f}\n")
                if gain == 4:
                    keep = (frequency > 0) & (frequency <= 20 * FSIG)
                    spectra[corner[0]] = [("gain 4", frequency[keep] / 1e3, levels[keep])]
    plot(options.out / "spectra.png", f"cuedrive model, {LONG_PERIODS} periods of 5 kHz, 2 Vpp, gain 4",
         spectra, "frequency (kHz)", "level (dBc)")

    print((options.out / "thd_amplitude.csv").read_text(), end="")
    print((options.out / "spectra.csv").read_text(), end="")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, MeasError, OSError) as error:
        print(f"model_sweep: error: {error}", file=sys.stderr)
        sys.exit(1)
