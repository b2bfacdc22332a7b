import math
from dataclasses import dataclass

import numpy as np

from .wave import MeasError, check_sweep

MIN_POINTS = 8


@dataclass
class SettleResult:
    settle_time: float  # from the step time
    initial: float
    final: float
    step: float         # final minus initial
    band: float


def settle(time, values, step_time, window, band=1e-3, end_time=None):
    """Time after step_time from which the signal stays within final +/- band * |step|.

    The final value is the mean over the last `window` seconds before end_time (default: the
    record's end), and every sample there must lie within the band. The initial value is the
    last sample at or before step_time.
    """
    time, values = check_sweep(time, values, ("time", "values"), MIN_POINTS)
    if not (0 < band < 1):
        raise MeasError(f"band must lie between 0 and 1, got {band}")
    if not (window > 0 and math.isfinite(window)):
        raise MeasError(f"final window must be positive, got {window}")
    if end_time is None:
        end_time = time[-1]

    # Segment of this step
    if step_time < time[0]:
        raise MeasError(f"step time {step_time:g} lies before the record starts at {time[0]:g}")
    if end_time > time[-1]:
        raise MeasError(f"segment end {end_time:g} lies after the record ends at {time[-1]:g}")
    if end_time - window <= step_time:
        raise MeasError(f"final window of {window:g} s does not fit between the step at "
                        f"{step_time:g} and the end at {end_time:g}")
    start = int(np.searchsorted(time, step_time, side="right")) - 1
    stop = int(np.searchsorted(time, end_time, side="right"))
    in_window = (time >= end_time - window) & (time <= end_time)
    if np.count_nonzero(in_window) < 2:
        raise MeasError(f"final window of {window:g} s holds fewer than two samples")

    initial = values[start]
    final = float(np.mean(values[in_window]))
    step = final - initial
    if abs(step) <= 1e-6 * max(np.max(np.abs(values[start:stop])), 1e-12):
        raise MeasError(f"no step at {step_time:g}: initial {initial:g}, final {final:g}")
    tolerance = band * abs(step)

    worst = np.max(np.abs(values[in_window] - final))
    if worst > tolerance:
        raise MeasError(f"not settled by {end_time:g}: the final window moves {worst:.3g} "
                        f"around {final:.6g}, more than the band of {tolerance:.3g}")

    # Last sample outside the band; the sample at the step is outside by construction
    segment = values[start:stop]
    outside = np.flatnonzero(np.abs(segment - final) > tolerance)
    last = start + int(outside[-1])
    if last + 1 >= stop:
        raise MeasError(f"not settled by {end_time:g}")

    # Crossing into the band, linear between samples
    before, after = values[last], values[last + 1]
    edge = final + math.copysign(tolerance, before - final)
    fraction = (before - edge) / (before - after)
    crossing = time[last] + fraction * (time[last + 1] - time[last])

    return SettleResult(
        settle_time=max(crossing - step_time, 0.0),
        initial=float(initial),
        final=final,
        step=float(step),
        band=band,
    )
