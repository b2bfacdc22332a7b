import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import MeasError  # noqa: E402
from meas import modelfit  # noqa: E402


# SLEW

def ramp_record(rise, fall):
    time = np.arange(0, 10e-6, 1e-9)
    values = np.full_like(time, 0.8)
    up = (time > 1e-6) & (time < 4e-6)
    values[up] = np.minimum(0.8 + rise * (time[up] - 1e-6), 1.8)
    values[time >= 4e-6] = 1.8
    down = time > 6e-6
    values[down] = np.maximum(1.8 - fall * (time[down] - 6e-6), 0.8)
    return time, values


@pytest.mark.parametrize("rise, fall", [(4e6, 2e6), (2e6, 4e6)])
def test_slew_known_rates_in_both_orders(rise, fall):
    found = modelfit.slew_rates(*ramp_record(rise, fall), 20e-9)
    assert found == pytest.approx((rise, fall), rel=1e-3)


def test_slew_needs_both_edges():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasError, match="no rising and falling"):
        modelfit.slew_rates(time, time * 1e6, 20e-9)


def test_slew_rejects_garbled_record():
    time, values = ramp_record(4e6, 2e6)
    values[10] = math.nan
    with pytest.raises(MeasError, match="NaN"):
        modelfit.slew_rates(time, values, 20e-9)


# STATIC TERMS AND SWING

def test_static_terms_known_polynomial():
    gain, offset, quadratic, cubic = 4, 2e-4, 3e-3, -5e-3
    inp = np.linspace(-0.25, 0.25, 201)
    shifted = inp + offset
    out = gain * 0.999 * (shifted + quadratic * shifted**2 + cubic * shifted**3)
    terms = modelfit.static_terms(inp, out, gain)
    assert terms.offset == pytest.approx(offset, rel=1e-3)
    assert terms.slope == pytest.approx(0.999, rel=1e-4)
    assert terms.quadratic == pytest.approx(quadratic, rel=0.02)
    assert terms.cubic == pytest.approx(cubic, rel=0.02)


def test_static_terms_sign_of_quadratic():
    inp = np.linspace(-0.25, 0.25, 201)
    terms = modelfit.static_terms(inp, 4 * (inp - 0.01 * inp**2), 4)
    assert terms.quadratic == pytest.approx(-0.01, rel=0.01)


def test_swing_known_limits():
    ideal = np.linspace(-1.0, 3.8, 500)
    out = modelfit.soft_limit(ideal, 0.05, 3.25, 0.02)
    swing = modelfit.swing_fit(ideal, out)
    assert swing.low == pytest.approx(0.05, abs=2e-3)
    assert swing.high == pytest.approx(3.25, abs=2e-3)
    assert swing.knee == pytest.approx(0.02, rel=0.15)


def test_swing_needs_both_limits():
    ideal = np.linspace(0.5, 2.0, 200)
    with pytest.raises(MeasError, match="beyond both ends"):
        modelfit.swing_fit(ideal, ideal)


def test_ladder_conductance():
    voltage = np.linspace(-1, 1, 21)
    assert modelfit.conductance(voltage, voltage / 120e3) == pytest.approx(1 / 120e3, rel=1e-9)
    with pytest.raises(MeasError):
        modelfit.conductance(voltage, voltage[:-1])


# FEEDBACK POLE

def test_feedback_tau_known_pole():
    frequency = np.logspace(3, 8, 200)
    s = 2j * math.pi * frequency
    amplifier = 1e5 / (1 + s / 50)
    reference = amplifier / (1 + s * 1e-9)
    loop = amplifier / 2 / (1 + s * 16e-9)
    tau = modelfit.feedback_tau(frequency, loop, reference, 2, 1e-9, (1e4, 4e6))
    assert tau == pytest.approx(16e-9, rel=1e-3)


def test_feedback_tau_rejects_wrong_division():
    frequency = np.logspace(3, 8, 200)
    reference = 1e5 / (1 + 2j * math.pi * frequency / 50)
    with pytest.raises(MeasError, match="ladder's division"):
        modelfit.feedback_tau(frequency, reference, reference, 2, 0.0, (1e4, 4e6))


# HARMONICS

def test_amplitude_law():
    assert modelfit.amplitude_law((1.0, 2.0), (-120.0, -113.9794)) == pytest.approx(1.0, abs=1e-3)
    assert modelfit.amplitude_law((2.0, 1.0), (-110.0, -122.0412)) == pytest.approx(2.0, abs=1e-3)
    with pytest.raises(MeasError):
        modelfit.amplitude_law((1.0, 1.0), (-120.0, -114.0))


def test_rescale_moves_toward_target():
    assert modelfit.rescale(1e-3, [-100, -100], [-106, -106]) == pytest.approx(2e-3, rel=3e-3)
    assert modelfit.rescale(1e-3, [-106, -106], [-100, -100]) == pytest.approx(0.5e-3, rel=3e-3)
    with pytest.raises(MeasError):
        modelfit.rescale(1e-3, [-100, math.nan], [-100, -100])


# MODEL CARD

def test_card_round_trip(tmp_path):
    parameters = {"gm1": 6.4e-5, "a0": 570683.7, "vlo": 0.003}
    path = tmp_path / "card.spice"
    modelfit.write_card(path, "cuedrive_fit", parameters)
    assert modelfit.read_card(path) == pytest.approx(parameters, rel=1e-8)


def test_card_garbled(tmp_path):
    path = tmp_path / "card.spice"
    path.write_text(".model cuedrive_fit cuedrive\n+ gm1=lots\n")
    with pytest.raises(MeasError, match="name=number"):
        modelfit.read_card(path)
    with pytest.raises(MeasError, match="not finite"):
        modelfit.write_card(path, "cuedrive_fit", {"gm1": math.inf})
    with pytest.raises(MeasError, match="no such file"):
        modelfit.read_card(tmp_path / "missing.spice")
