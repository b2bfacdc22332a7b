import itertools
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .wave import MeasError, check_sweep, read_table

MIN_POINTS = 20
MIN_BAND_POINTS = 20
MAX_RMS_DB = 0.5
MAX_RMS_DEG = 3.0
BAND_START = 10.0      # times the dominant pole
BAND_UGF = 5.0         # times the unity-gain frequency
BAND_FLOOR_DB = -30.0  # loop gain at which the band ends at the latest
MAX_PLATEAU_DEG = 20.0
ITERATIONS = 300
ZERO = 2               # index of the zero among the fit parameters

# Starts of the local fit, normalized to the unity-gain frequency
START_PAIR = (1.0, 2.0, 4.0)
START_ZETA = (0.35, 0.8)
START_ZERO = (1.0, 3.0, 10.0)
START_EXTRA = (10.0, 40.0)


@dataclass
class PoleFit:
    pair_mhz: float
    zeta: float
    zero_mhz: float
    dominant_hz: float        # fitted
    extra_pole_mhz: float     # None without the extra pole
    dc_gain_db: float         # fitted A0 times the feedback factor
    ugf_mhz: float            # from the data
    band_hz: tuple
    points: int
    rms_db: float
    rms_deg: float
    zero_held: bool


@dataclass
class AcData:
    frequency: np.ndarray
    signals: list  # one complex array a vector
    path: str


def read_ac(path, min_points=MIN_POINTS):
    """Read a wrdata file of complex vectors: frequency, real and imaginary columns for each."""
    table = read_table(path, 3, ("frequency", "frequency, real and imaginary for each vector"),
                       min_points)
    signals = [table[:, column] + 1j * table[:, column + 1]
               for column in range(1, table.shape[1], 3)]
    return AcData(frequency=table[:, 0], signals=signals, path=str(Path(path)))


def _crossing(frequency, magnitude, level, start=0):
    """First frequency from index start where magnitude falls to level, log-log interpolated."""
    below = np.flatnonzero(magnitude[start:] <= level)
    if len(below) == 0:
        return None
    k = start + int(below[0])
    if k == 0:
        return float(frequency[0])
    x = np.log(frequency[k - 1:k + 1])
    y = np.log(magnitude[k - 1:k + 1])
    return float(math.exp(x[0] + (math.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def _model(theta, s, extra):
    """Complex log of the loop gain and its derivatives by the log parameters."""
    gain, dominant, zero, a1, a2 = np.exp(theta[:5])
    quadratic = 1 + a1 * s + a2 * s**2
    value = (theta[0] - np.log(1 + s / dominant) + np.log(1 + s / zero) - np.log(quadratic))
    columns = [np.ones_like(s),
               (s / dominant) / (1 + s / dominant),
               -(s / zero) / (1 + s / zero),
               -a1 * s / quadratic,
               -a2 * s**2 / quadratic]
    if extra:
        pole = math.exp(theta[5])
        value = value - np.log(1 + s / pole)
        columns.append((s / pole) / (1 + s / pole))
    return value, np.stack(columns, axis=1)


def _errors(theta, s, target, extra):
    value, _ = _model(theta, s, extra)
    error = value - target
    rms_db = 20 / math.log(10) * math.sqrt(np.mean(error.real**2))
    rms_deg = math.degrees(math.sqrt(np.mean(error.imag**2)))
    return rms_db, rms_deg


def _levenberg_marquardt(theta, s, target, extra, hold=()):
    """Least squares on the real and imaginary parts of the complex log; hold lists fixed parameters."""
    free = [index for index in range(len(theta)) if index not in hold]

    def residual(theta):
        value, jacobian = _model(theta, s, extra)
        error = value - target
        return (np.concatenate([error.real, error.imag]),
                np.concatenate([jacobian.real, jacobian.imag])[:, free])

    error, jacobian = residual(theta)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(ITERATIONS):
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        scale = np.diag(normal) + 1e-12
        try:
            step = np.linalg.solve(normal + damping * np.diag(scale), -gradient)
        except np.linalg.LinAlgError:
            damping *= 10
            continue
        trial = theta.copy()
        trial[free] += step
        if np.any(np.abs(trial[1:]) > 40):  # a root beyond e^40 of the UGF has left the data
            damping *= 10
            continue
        trial_error, trial_jacobian = residual(trial)
        trial_cost = float(trial_error @ trial_error)
        if trial_cost < cost:
            done = cost - trial_cost < 1e-14 * (cost + 1e-30) or np.max(np.abs(step)) < 1e-10
            theta, error, jacobian, cost = trial, trial_error, trial_jacobian, trial_cost
            damping = max(damping / 3, 1e-12)
            if done:
                return theta, cost, True
        else:
            damping *= 4
            if damping > 1e12:  # no step lowers the cost, so this is a minimum
                return theta, cost, True
    return theta, cost, False


def _real_pair(a1, a2, extra):
    """Regroup a quadratic with real roots and the extra pole, the lowest two as the quadratic.

    The model is the same whichever two of the three real poles form the quadratic, and the
    grouping that the fit ends on depends on its start. The lowest two are taken, so the extra
    pole stays above them, where it stands for the parasitic poles.
    """
    high = (a1 + math.sqrt(max(a1**2 - 4 * a2, 0.0))) / (2 * a2)
    poles = sorted([1 / (a2 * high), high] + ([extra] if extra is not None else []))
    a1, a2 = 1 / poles[0] + 1 / poles[1], 1 / (poles[0] * poles[1])
    return a1, a2, poles[2] if extra is not None else None


def _check_input(frequency, loop):
    frequency, loop = check_sweep(frequency, loop, ("frequency", "loop gain"), MIN_POINTS,
                                  kind=complex)
    if frequency[0] <= 0:
        raise MeasError(f"frequency must be positive, the first is {frequency[0]:g}")
    if np.any(loop == 0):
        raise MeasError("loop gain is exactly zero at some frequency")
    return frequency, loop


def polefit(frequency, loop, band=None, extra_pole=True, zero_hz=None, max_rms_db=MAX_RMS_DB,
            max_rms_deg=MAX_RMS_DEG):
    """Fit A0 (1 + s/wz) / ((1 + s/wp1) (1 + s/(Q w0) + s^2/w0^2)) to a loop gain T(f).

    An extra real pole stands in for the parasitic poles unless extra_pole is false. The default
    band runs from ten times the dominant pole, taken as the -3 dB point of |T|, to the lower of
    five times the unity-gain frequency and the frequency where |T| falls to -30 dB. A fit that
    does not converge or misses the data by more than max_rms_db or max_rms_deg raises MeasError.
    zero_hz holds the zero at that frequency.

    A quadratic with real roots is reported like a complex pair, with zeta of 1 or more and the
    pair frequency at the geometric mean of its two roots.

    A zero above the band's top is poorly fixed: there the data show little more than the
    combined phase lead of the zero and the parasitic poles, and the pair frequency moves with
    the zero. Hold the zero at a predicted value to compare the pair alone.
    """
    frequency, loop = _check_input(frequency, loop)
    magnitude = np.abs(loop)
    phase = np.unwrap(np.angle(loop))

    # Unity crossing and dominant pole
    if magnitude[0] <= 1:
        raise MeasError(f"loop gain is {20 * math.log10(magnitude[0]):.1f} dB at the first "
                        f"frequency {frequency[0]:g} Hz, not above unity")
    ugf = _crossing(frequency, magnitude, 1.0)
    if ugf is None:
        raise MeasError(f"no unity crossing: |T| stays above 1 up to {frequency[-1]:g} Hz "
                        f"({20 * math.log10(magnitude[-1]):.1f} dB)")
    if abs(math.degrees(phase[0])) > MAX_PLATEAU_DEG:
        raise MeasError(f"loop gain phase is {math.degrees(phase[0]):.1f} deg at {frequency[0]:g} Hz; "
                        "the sweep must start on the positive DC plateau, below the dominant pole")
    dominant = _crossing(frequency, magnitude, magnitude[0] / math.sqrt(2))
    if dominant >= ugf:
        raise MeasError(f"no dominant pole below the unity crossing at {ugf:g} Hz")

    # Band
    if band is None:
        ugf_index = int(np.searchsorted(frequency, ugf))
        floor = _crossing(frequency, magnitude, 10 ** (BAND_FLOOR_DB / 20), ugf_index)
        low = BAND_START * dominant
        high = min(BAND_UGF * ugf, floor if floor is not None else math.inf)
        if high > frequency[-1]:
            raise MeasError(f"the sweep ends at {frequency[-1]:g} Hz, below the band's top at "
                            f"{high:g} Hz")
    else:
        low, high = (float(edge) for edge in band)
        if not (frequency[0] <= low < high <= frequency[-1]):
            raise MeasError(f"band {low:g} to {high:g} Hz does not lie within the sweep from "
                            f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    points = int(np.count_nonzero(inside))
    if points < MIN_BAND_POINTS:
        raise MeasError(f"band {low:g} to {high:g} Hz holds {points} points, at least "
                        f"{MIN_BAND_POINTS} needed")

    # Fit, normalized to the unity-gain frequency, from a grid of starts
    s = 1j * frequency[inside] / ugf
    target = np.log(magnitude[inside]) + 1j * phase[inside]
    hold = ()
    zeros = START_ZERO
    if zero_hz is not None:
        if not (zero_hz > 0 and math.isfinite(zero_hz)):
            raise MeasError(f"held zero must be a positive frequency, got {zero_hz}")
        hold, zeros = (ZERO,), (zero_hz / ugf,)
    extras = START_EXTRA if extra_pole else (None,)
    best = None
    for pair, zeta, zero, pole in itertools.product(START_PAIR, START_ZETA, zeros, extras):
        start = [math.log(magnitude[0]), math.log(dominant / ugf), math.log(zero),
                 math.log(2 * zeta / pair), -2 * math.log(pair)]
        if extra_pole:
            start.append(math.log(pole))
        fit = _levenberg_marquardt(np.array(start), s, target, extra_pole, hold)
        if best is None or fit[1] < best[1]:
            best = fit
    theta, _, converged = best
    if not converged:
        raise MeasError(f"the fit over {low:.3g} to {high:.3g} Hz did not converge within "
                        f"{ITERATIONS} iterations")

    # Errors over the band
    rms_db, rms_deg = _errors(theta, s, target, extra_pole)
    if rms_db > max_rms_db or rms_deg > max_rms_deg:
        raise MeasError(f"the fit misses the data by {rms_db:.2f} dB and {rms_deg:.2f} deg rms over "
                        f"{low:.3g} to {high:.3g} Hz, more than {max_rms_db:g} dB or {max_rms_deg:g} deg")

    gain, dominant_fit, zero, a1, a2 = np.exp(theta[:5])
    extra = math.exp(theta[5]) if extra_pole else None
    if a1**2 >= 4 * a2:
        a1, a2, extra = _real_pair(a1, a2, extra)
    zeta = a1 / (2 * math.sqrt(a2))
    if zero_hz is None and zero < 1:
        raise MeasError(f"the fitted zero at {zero * ugf / 1e6:.4g} MHz lies below the unity "
                        f"crossing at {ugf / 1e6:.4g} MHz, so it follows a low-frequency feature "
                        "that the model lacks, not the compensation zero")

    return PoleFit(
        pair_mhz=ugf / math.sqrt(a2) / 1e6,
        zeta=zeta,
        zero_mhz=zero * ugf / 1e6,
        dominant_hz=dominant_fit * ugf,
        extra_pole_mhz=extra * ugf / 1e6 if extra_pole else None,
        dc_gain_db=20 * math.log10(gain),
        ugf_mhz=ugf / 1e6,
        band_hz=(low, high),
        points=points,
        rms_db=rms_db,
        rms_deg=rms_deg,
        zero_held=zero_hz is not None,
    )
