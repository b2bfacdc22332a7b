#!/usr/bin/env python3

import sys
from pathlib import Path

# Started as a script from the project's root, so the package lies one level up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasError, read_params, read_wrdata, thd  # noqa: E402
from meas.post import report  # noqa: E402


def figures(folder):

    params = read_params(folder / "thd.par", required=("fsig", "periods"),
                         optional=("harmonics", "names"), text=("names",))
    names = params.get("names", "out").split()
    wave = read_wrdata(folder / "thd.dat")
    if len(names) != len(wave.signals):
        raise MeasError(f"thd.dat holds {len(wave.signals)} signals and thd.par names {len(names)} "
                        f"({' '.join(names)}); give one name a signal in `names =`")
    if len(set(names)) != len(names):
        raise MeasError(f"thd.par names a signal twice: {' '.join(names)}")

    lines = []
    for index, (name, samples) in enumerate(zip(names, wave.signals)):
        result = thd(samples, wave.step, params["fsig"],
                     harmonics=params.get("harmonics", 9), periods=params["periods"])
        if index == 0:
            lines.append(f"thd_dbc = {result.thd_dbc:.3f}")
            lines.append(f"hd2_dbc = {result.harmonics_dbc[2]:.3f}")
            lines.append(f"hd3_dbc = {result.harmonics_dbc[3]:.3f}")
        else:
            lines.append(f"thd_dbc_{name} = {result.thd_dbc:.3f}")
        lines.append(f"vpp_{name} = {2 * result.amplitude:.6f}")
        lines.append(f"dc_{name} = {result.dc:.6f}")
    return lines


if __name__ == "__main__":
    report("post_thd", figures)
