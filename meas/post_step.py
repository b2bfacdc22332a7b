#!/usr/bin/env python3

import sys
from pathlib import Path

# Started as a script from the project's root, so the package lies one level up
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas import MeasError, read_params, read_wrdata, settle  # noqa: E402
from meas.post import report  # noqa: E402


def step_times(text):
    try:
        times = [float(field) for field in text.split()]
    except ValueError:
        raise MeasError(f"step.par steps is not a list of times: {text!r}") from None
    if not times:
        raise MeasError("step.par steps is empty")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasError(f"step.par steps do not increase: {text!r}")
    return times


def figures(folder):

    params = read_params(folder / "step.par", required=("steps", "window"),
                         optional=("band",), text=("steps",))
    times = step_times(params["steps"])
    wave = read_wrdata(folder / "step.dat")
    if len(wave.signals) != 1:
        raise MeasError(f"step.dat holds {len(wave.signals)} signals, expected one")
    values = wave.signals[0]

    # Each step settles before the next one starts
    ends = times[1:] + [wave.time[-1]]
    results = [settle(wave.time, values, start, params["window"],
                      band=params.get("band", 1e-3), end_time=end)
               for start, end in zip(times, ends)]

    rising = [result.settle_time for result in results if result.step > 0]
    falling = [result.settle_time for result in results if result.step < 0]
    lines = [f"settle_us = {1e6 * max(result.settle_time for result in results):.4f}"]
    if rising:
        lines.append(f"settle_rise_us = {1e6 * max(rising):.4f}")
    if falling:
        lines.append(f"settle_fall_us = {1e6 * max(falling):.4f}")
    lines.append(f"step_v = {max(abs(result.step) for result in results):.6f}")
    return lines


if __name__ == "__main__":
    report("post_step", figures)
