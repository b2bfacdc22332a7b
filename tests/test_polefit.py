import importlib
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from postrun import run_post  # noqa: E402
from meas import MeasError, polefit, read_ac  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(-1, 9, 401)  # as the loop bench sweeps


def loop_gain(frequency, dc_db=116.0, dominant=6.0, pair=12e6, zeta=0.6, zero=18e6, far=200e6,
              real=None):
    s = 2j * math.pi * frequency
    if real:
        denominator = (1 + s / (2 * math.pi * real[0])) * (1 + s / (2 * math.pi * real[1]))
    else:
        w0 = 2 * math.pi * pair
        denominator = 1 + 2 * zeta * s / w0 + (s / w0) ** 2
    value = 10 ** (dc_db / 20) * (1 + s / (2 * math.pi * zero))
    value = value / ((1 + s / (2 * math.pi * dominant)) * denominator)
    if far:
        value = value / (1 + s / (2 * math.pi * far))
    return value


# FIT

@pytest.mark.parametrize("pair, zeta, zero", [(12e6, 0.6, 18e6), (6e6, 0.35, 9e6), (20e6, 0.85, 30e6)])
def test_known_pair_and_zero(pair, zeta, zero):
    fit = polefit(FREQUENCY, loop_gain(FREQUENCY, pair=pair, zeta=zeta, zero=zero))
    assert fit.pair_mhz == pytest.approx(pair / 1e6, rel=0.03)
    assert fit.zeta == pytest.approx(zeta, abs=0.03)
    assert fit.zero_mhz == pytest.approx(zero / 1e6, rel=0.05)
    assert fit.dominant_hz == pytest.approx(6.0, rel=0.03)
    assert fit.extra_pole_mhz == pytest.approx(200.0, rel=0.05)
    assert fit.rms_db < 0.01 and fit.rms_deg < 0.05


def test_band_default():
    fit = polefit(FREQUENCY, loop_gain(FREQUENCY))
    assert fit.band_hz[0] == pytest.approx(60.0, rel=0.03)
    assert fit.band_hz[1] == pytest.approx(5 * fit.ugf_mhz * 1e6, rel=1e-9)
    assert fit.ugf_mhz == pytest.approx(3.98, rel=0.01)


def test_held_zero():
    fit = polefit(FREQUENCY, loop_gain(FREQUENCY), zero_hz=18e6)
    assert fit.zero_held and fit.zero_mhz == pytest.approx(18.0, rel=1e-9)
    assert fit.pair_mhz == pytest.approx(12.0, rel=0.01)


@pytest.mark.parametrize("zeta", [1.5, 2.5])
def test_real_pair_damping(zeta):
    fit = polefit(FREQUENCY, loop_gain(FREQUENCY, zeta=zeta))
    assert fit.zeta == pytest.approx(zeta, abs=0.03)
    assert fit.pair_mhz == pytest.approx(12.0, rel=0.03)
    assert fit.zero_mhz == pytest.approx(18.0, rel=0.05)
    assert fit.extra_pole_mhz == pytest.approx(200.0, rel=0.05)
    assert fit.rms_db < 0.01 and fit.rms_deg < 0.05


# Real poles at 8 and 30 MHz give zeta 38 / (2 sqrt(240)) and a pair at sqrt(240) MHz
@pytest.mark.parametrize("real, far, extra", [
    ((8e6, 30e6), 60e6, 60.0),
    ((8e6, 60e6), 30e6, 60.0),
    ((30e6, 8e6), 200e6, 200.0),
])
def test_real_pair_is_the_lowest_two(real, far, extra):
    fit = polefit(FREQUENCY, loop_gain(FREQUENCY, real=real, far=far))
    assert fit.zeta == pytest.approx(38 / (2 * math.sqrt(240)), abs=0.02)
    assert fit.pair_mhz == pytest.approx(math.sqrt(240), rel=0.03)
    assert fit.extra_pole_mhz == pytest.approx(extra, rel=0.05)


def test_no_convergence_fails(monkeypatch):
    monkeypatch.setattr(importlib.import_module("meas.polefit"), "ITERATIONS", 3)
    with pytest.raises(MeasError, match="did not converge within 3 iterations"):
        polefit(FREQUENCY, loop_gain(FREQUENCY))


def test_model_mismatch_fails():
    # A notch inside the band, which the model cannot follow
    s = 2j * math.pi * FREQUENCY
    w1 = 2 * math.pi * 2e6
    notch = (1 + 0.04 * s / w1 + (s / w1) ** 2) / (1 + 1.0 * s / w1 + (s / w1) ** 2)
    with pytest.raises(MeasError, match="the fit misses the data"):
        polefit(FREQUENCY, loop_gain(FREQUENCY) * notch)


@pytest.mark.parametrize("change, message", [
    (lambda f, t: (f[:10], t[:10]), "10 points"),
    (lambda f, t: (f[::-1], t[::-1]), "does not increase"),
    (lambda f, t: (f, np.where(f == f[200], np.nan, t)), "NaN"),
    (lambda f, t: (f[:300], t[:300]), "no unity crossing"),
    (lambda f, t: (f, -t), "positive DC plateau"),
    (lambda f, t: (f[100:], t[100:]), "positive DC plateau"),
    (lambda f, t: (f[:320], t[:320]), "sweep ends"),
])
def test_rejects(change, message):
    frequency, loop = change(FREQUENCY, loop_gain(FREQUENCY))
    with pytest.raises(MeasError, match=message):
        polefit(frequency, loop)


def test_band_outside_sweep_fails():
    with pytest.raises(MeasError, match="does not lie within the sweep"):
        polefit(FREQUENCY, loop_gain(FREQUENCY), band=(100.0, 2e9))


# FILES AND POST SCRIPT

def test_read_ac_columns():
    data = read_ac(CASES / "loop_pair" / "loop.dat")
    assert len(data.signals) == 1 and len(data.frequency) == 401
    expected = loop_gain(data.frequency)
    assert np.allclose(data.signals[0], expected, rtol=1e-9)


def test_post_loop():
    done, figures = run_post("post_loop.py", CASES / "loop_pair")
    assert done.returncode == 0, done.stderr
    assert figures["pair_mhz"] == pytest.approx(12.0, rel=0.03)
    assert figures["pair_zeta"] == pytest.approx(0.6, abs=0.03)
    assert figures["zero_mhz"] == pytest.approx(18.0, rel=0.05)
    assert figures["fit_rms_db"] < 0.01


def test_post_loop_real_pair():
    done, figures = run_post("post_loop.py", CASES / "loop_real_pair")
    assert done.returncode == 0, done.stderr
    assert figures["pair_zeta"] == pytest.approx(1.5, abs=0.03)
    assert figures["pair_mhz"] == pytest.approx(12.0, rel=0.03)
    assert figures["zero_mhz"] == pytest.approx(18.0, rel=0.05)
    assert figures["fit_rms_db"] < 0.01


@pytest.mark.parametrize("case, message", [
    ("loop_truncated", "no unity crossing"),
    ("loop_garbled", "loop.dat:161: not a numeric line"),
])
def test_post_loop_fails(case, message):
    done, figures = run_post("post_loop.py", CASES / case)
    assert done.returncode != 0
    assert "post_loop: error: " in done.stderr and message in done.stderr
    assert not figures


def test_post_loop_missing_file(tmp_path):
    done, figures = run_post("post_loop.py", tmp_path)
    assert done.returncode != 0 and "no such file" in done.stderr
    assert not figures


def test_post_loop_two_columns(tmp_path):
    (tmp_path / "loop.dat").write_text("".join(f"{k}e3 1.0\n" for k in range(1, 40)))
    done, _ = run_post("post_loop.py", tmp_path)
    assert done.returncode != 0 and "expected frequency, real and imaginary" in done.stderr
