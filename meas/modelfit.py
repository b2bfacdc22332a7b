import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .wave import MeasError, check_sweep

GOLDEN = (math.sqrt(5) - 1) / 2
KNEES = np.geomspace(1e-3, 0.3, 60)   # V, grid of swing-limit softness
STATIC_SPAN = 1.0                     # V of out either side of vmid for the static terms


@dataclass
class Swing:
    low: float
    high: float
    knee: float
    rms: float


@dataclass
class StaticTerms:
    offset: float      # V at the input
    slope: float       # closed-loop gain over the nominal one
    quadratic: float   # 1/V, relative to the linear term
    cubic: float       # 1/V^2, relative to the linear term


def softplus(value, knee):
    value = np.asarray(value, dtype=float)
    return np.maximum(value, 0) + knee * np.log1p(np.exp(-np.abs(value) / knee))


def soft_limit(ideal, low, high, knee):
    """The model's swing limit: ideal passes between low and high, softened by knee."""
    return low + softplus(ideal - low, knee) - softplus(ideal - high, knee)


# SLEW

def slew_rates(time, values, smooth):
    """Steepest rise and steepest fall of a record, in V/s, over differences `smooth` apart."""
    time, values = check_sweep(time, values, ("time", "values"), 8)
    if not (smooth > 0 and math.isfinite(smooth)):
        raise MeasError(f"smoothing span must be positive, got {smooth}")
    later = np.searchsorted(time, time + smooth)
    inside = later < len(time)
    if not np.any(inside):
        raise MeasError(f"the record of {time[-1] - time[0]:g} s is shorter than the span {smooth:g} s")
    start = np.flatnonzero(inside)
    end = later[inside]
    slope = (values[end] - values[start]) / (time[end] - time[start])
    rise, fall = float(np.max(slope)), float(-np.min(slope))
    if rise <= 0 or fall <= 0:
        raise MeasError("the record holds no rising and falling step")
    return rise, fall


def window_mean(time, values, start, end):
    time, values = check_sweep(time, values, ("time", "values"), 2)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasError(f"fewer than two samples between {start:g} and {end:g} s")
    return float(np.mean(values[inside]))


# DC SWEEP

def static_terms(inp, out, gain, span=STATIC_SPAN):
    """Offset, linear, quadratic and cubic terms of (out - vmid)/gain against inp - vmid.

    Only points with out within span of vmid take part, so the swing limits stay out of the fit.
    """
    inp, out = check_sweep(inp, out, ("input", "output"), 8)
    inside = np.abs(out) <= span
    if np.count_nonzero(inside) < 8:
        raise MeasError(f"fewer than 8 sweep points lie within {span:g} V of vmid")
    k0, k1, k2, k3 = np.polynomial.polynomial.polyfit(inp[inside], out[inside] / gain, 3)
    if k1 <= 0:
        raise MeasError(f"the output does not rise with the input (slope {k1:g})")

    # Input offset: where the fitted curve crosses vmid
    offset = -k0 / k1
    for _ in range(20):
        value = k0 + offset * (k1 + offset * (k2 + offset * k3))
        offset -= value / (k1 + offset * (2 * k2 + 3 * k3 * offset))
    return StaticTerms(offset=float(-offset), slope=float(k1), quadratic=float(k2 / k1),
                       cubic=float(k3 / k1))


def _golden(cost, low, high, iterations=60):
    a, b = low, high
    c, d = b - GOLDEN * (b - a), a + GOLDEN * (b - a)
    fc, fd = cost(c), cost(d)
    for _ in range(iterations):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - GOLDEN * (b - a)
            fc = cost(c)
        else:
            a, c, fc = c, d, fd
            d = a + GOLDEN * (b - a)
            fd = cost(d)
    return (a + b) / 2


def swing_fit(ideal, out, margin=0.25):
    """Fit the soft limit to an output that a sweep drives beyond both ends of its range.

    ideal is what the output would be without limits. Each limit is searched within margin of the
    output's extreme, for every knee of a grid, and the best of the grid is kept.
    """
    ideal, out = check_sweep(ideal, out, ("ideal output", "output"), 16)
    reach = ideal - out
    if reach[-1] < 0.05 or reach[0] > -0.05:
        raise MeasError("the sweep does not drive the output 50 mV beyond both ends of its range")
    top, bottom = float(np.max(out)), float(np.min(out))

    best = None
    for knee in KNEES:
        high = _golden(lambda level: np.sum((soft_limit(ideal, bottom, level, knee) - out)**2),
                       top - margin, top + margin)
        low = _golden(lambda level: np.sum((soft_limit(ideal, level, high, knee) - out)**2),
                      bottom - margin, bottom + margin)
        rms = float(np.sqrt(np.mean((soft_limit(ideal, low, high, knee) - out)**2)))
        if best is None or rms < best.rms:
            best = Swing(low=low, high=high, knee=float(knee), rms=rms)
    return best


def conductance(voltage, current):
    """Slope of current against voltage by least squares, in S."""
    voltage, current = (np.asarray(values, dtype=float) for values in (voltage, current))
    if voltage.shape != current.shape or voltage.size < 4:
        raise MeasError("voltage and current must be of equal length, at least 4 points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise MeasError("voltage or current hold NaN or infinite values")
    if np.ptp(voltage) == 0:
        raise MeasError("the voltage does not vary")
    return float(np.polynomial.polynomial.polyfit(voltage, current, 1)[1])


# FEEDBACK POLE

def feedback_tau(frequency, loop, reference, gain, tau_reference, band):
    """Time constant of the feedback path at `gain`, from its loop gain and that of gain 1.

    gain T_gain / T_1 = (1 + s tau_1) / (1 + s tau_gain), since only the feedback path differs.
    """
    frequency, loop = check_sweep(frequency, loop, ("frequency", "loop gain"), 8, kind=complex)
    reference = np.asarray(reference, dtype=complex)
    if reference.shape != loop.shape:
        raise MeasError("the two loop gains must share their frequencies")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 8:
        raise MeasError(f"fewer than 8 points between {band[0]:g} and {band[1]:g} Hz")
    s = 2j * math.pi * frequency[inside]
    ratio = reference[inside] / (gain * loop[inside]) * (1 + s * tau_reference)
    omega = s.imag
    division = float(np.mean(np.abs(ratio[:3])))
    if abs(division - 1) > 0.05:
        raise MeasError(f"the loop gain at gain {gain:g} is {1 / division:.3f} of gain 1's over {gain:g}, "
                        "not the ladder's division")
    tau = float(np.sum(omega * ratio.imag) / np.sum(omega**2))
    if tau <= 0:
        raise MeasError(f"the feedback path at gain {gain:g} shows no pole")
    return tau


# HARMONICS

def amplitude_law(amplitudes, levels_dbc):
    """Slope of a harmonic in dB per dB of amplitude between two amplitudes (1 for HD2, 2 for HD3)."""
    (first, second), (level_first, level_second) = amplitudes, levels_dbc
    if first <= 0 or second <= 0 or first == second:
        raise MeasError(f"two different positive amplitudes needed, got {first:g} and {second:g}")
    return (level_second - level_first) / (20 * math.log10(second / first))


def rescale(coefficient, target_dbc, model_dbc):
    """A coefficient scaled by the mean shortfall of the model's harmonics against the target."""
    target_dbc, model_dbc = np.asarray(target_dbc, float), np.asarray(model_dbc, float)
    if target_dbc.shape != model_dbc.shape or not np.all(np.isfinite(target_dbc - model_dbc)):
        raise MeasError("harmonic levels missing or not finite")
    return coefficient * 10 ** (float(np.mean(target_dbc - model_dbc)) / 20)


# MODEL CARD

def write_card(path, name, parameters):
    """Write an ngspice .model card for the Verilog-A module cuedrive."""
    lines = [f".model {name} cuedrive"]
    for key, value in parameters.items():
        if not math.isfinite(value):
            raise MeasError(f"model parameter {key} is not finite")
        lines.append(f"+ {key}={value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_card(path):
    """Parameters of a card written by write_card."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    parameters = {}
    lines = path.read_text().split("\n")
    if not lines[0].startswith(".model ") or not lines[0].endswith(" cuedrive"):
        raise MeasError(f"{path}: not a cuedrive model card")
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        key, equals, value = line.lstrip("+ ").partition("=")
        try:
            parameters[key.strip()] = float(value)
        except ValueError:
            raise MeasError(f"{path}:{number}: expected `+ name=number`, got {line!r}") from None
        if not equals:
            raise MeasError(f"{path}:{number}: expected `+ name=number`, got {line!r}")
    return parameters
