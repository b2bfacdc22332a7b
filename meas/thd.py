import math
from dataclasses import dataclass

import numpy as np

from .wave import MeasError

COHERENCE_TOLERANCE = 1e-3  # samples by which the record may miss a whole number of periods


@dataclass
class ThdResult:
    thd_dbc: float
    harmonics_dbc: dict  # harmonic number to level in dBc, from 2
    amplitude: float     # fundamental, peak
    phase: float         # fundamental, radians, cosine reference at the record's first sample
    dc: float
    periods: int
    samples: int


def thd(samples, step, fsig, harmonics=9, periods=None):
    """THD by FFT over a whole number of signal periods, with no window.

    With periods given, the last periods of the record are used and a shorter record fails.
    Without, the whole record must hold a whole number of periods.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise MeasError("samples must be one-dimensional")
    if not np.all(np.isfinite(samples)):
        raise MeasError("samples hold NaN or infinite values")
    if not (step > 0 and math.isfinite(step)):
        raise MeasError(f"sample step must be positive, got {step}")
    if not (fsig > 0 and math.isfinite(fsig)):
        raise MeasError(f"signal frequency must be positive, got {fsig}")
    if int(harmonics) != harmonics or harmonics < 2:
        raise MeasError(f"harmonics must be a whole number of at least 2, got {harmonics}")
    harmonics = int(harmonics)

    samples_per_period = 1.0 / (fsig * step)
    whole_record = periods is None
    if whole_record:
        periods = round(len(samples) / samples_per_period)
        if periods < 1:
            raise MeasError(f"record of {len(samples)} samples is shorter than one period "
                            f"of {samples_per_period:.3f} samples")
    elif int(periods) != periods or periods < 1:
        raise MeasError(f"periods must be a whole number of at least 1, got {periods}")
    periods = int(periods)

    # Coherence
    exact = periods * samples_per_period
    count = round(exact)
    if abs(exact - count) > COHERENCE_TOLERANCE:
        raise MeasError(f"{periods} periods are {exact:.6f} samples, not a whole number: "
                        "the sample step does not divide the record")
    if whole_record and len(samples) != count:
        raise MeasError(f"record of {len(samples)} samples is not a whole number of periods "
                        f"of {samples_per_period:.3f} samples")
    if len(samples) < count:
        raise MeasError(f"record of {len(samples)} samples is shorter than {periods} periods "
                        f"({count} samples)")
    record = samples[-count:]

    top = harmonics * periods
    if 2 * top >= count:
        raise MeasError(f"harmonic {harmonics} lies at or above half the sample rate; "
                        "use a smaller sample step")

    spectrum = np.fft.rfft(record) / count
    dc = spectrum[0].real
    fundamental = spectrum[periods]
    amplitude = 2.0 * abs(fundamental)
    if amplitude == 0.0:
        raise MeasError("no signal at the fundamental")

    levels = {}
    power = 0.0
    for order in range(2, harmonics + 1):
        level = 2.0 * abs(spectrum[order * periods])
        power += level**2
        levels[order] = 20.0 * math.log10(level / amplitude) if level > 0 else -math.inf
    if power == 0.0:
        raise MeasError("harmonics are exactly zero, which no simulated waveform gives")

    return ThdResult(
        thd_dbc=10.0 * math.log10(power / amplitude**2),
        harmonics_dbc=levels,
        amplitude=amplitude,
        phase=float(np.angle(fundamental)),
        dc=dc,
        periods=periods,
        samples=count,
    )
