#!/usr/bin/env python3

import sys
from pathlib import Path

# Started as a script from the project's root, so the package lies one level up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasError, polefit, read_ac  # noqa: E402
from meas.post import report  # noqa: E402


def figures(folder):
    data = read_ac(folder / "loop.dat")
    if len(data.signals) != 1:
        raise MeasError(f"loop.dat holds {len(data.signals)} vectors, expected the loop gain alone")
    fit = polefit(data.frequency, data.signals[0])

    return [
        f"pair_mhz = {fit.pair_mhz:.4f}",
        f"pair_zeta = {fit.zeta:.4f}",
        f"zero_mhz = {fit.zero_mhz:.4f}",
        f"fit_rms_db = {fit.rms_db:.4f}",
        f"fit_rms_deg = {fit.rms_deg:.3f}",
        f"fit_top_mhz = {fit.band_hz[1] / 1e6:.4f}",
    ]


if __name__ == "__main__":
    report("post_loop", figures)
