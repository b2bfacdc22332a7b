import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from postrun import run_post  # noqa: E402
from meas import MeasError, read_params, read_wrdata, settle, thd  # noqa: E402

CASES = ROOT / "tests" / "cases"
LN_1000 = math.log(1000)


def sine(time, fsig, amplitude, phase, harmonics, dc=0.0):
    omega = 2 * math.pi * fsig
    value = dc + amplitude * np.cos(omega * time + phase)
    for order, (level_db, harmonic_phase) in harmonics.items():
        value = value + amplitude * 10 ** (level_db / 20) * np.cos(order * omega * time + harmonic_phase)
    return value


def first_order(time, step_time, initial, final, tau):
    rise = 1 - np.exp(-np.clip(time - step_time, 0, None) / tau)
    return initial + (final - initial) * rise



# WAVEFORM READING

def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_reads_pairs():
    wave = read_wrdata(CASES / "thd_sine" / "thd.dat")
    assert len(wave.signals) == 2
    assert len(wave.time) == 5 * 64 + 1
    assert wave.step == pytest.approx(1 / (5000 * 64), rel=1e-9)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("0 1\n1e-6 2\nx y\n" + "".join(f"{k}e-6 1\n" for k in range(2, 20)), "not a numeric"),
    ("".join(f"{k}e-6 1\n" for k in range(20)) + "20e-6 1 20e-6\n", "columns"),
    ("".join(f"{k}e-6 1\n" for k in range(20)).replace("5e-6", "4e-6"), "does not increase"),
    ("".join(f"{k * k}e-6 1\n" for k in range(1, 20)), "not uniform"),
    ("".join(f"{k}e-6 1\n" for k in range(20)).replace("7e-6 1", "7e-6 nan"), "NaN"),
    ("".join(f"{k}e-6 1 {k + 1}e-6 2\n" for k in range(20)), "differs"),
    ("0 1\n1e-6 1\n", "points"),
])
def test_wrdata_rejects(tmp_path, text, message):
    with pytest.raises(MeasError, match=message):
        read_wrdata(write(tmp_path / "bad.dat", text))


def test_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(MeasError, match="no such file"):
        read_wrdata(tmp_path / "absent.dat")


def test_wrdata_rejects_garbled_case():
    with pytest.raises(MeasError, match=r"thd.dat:101: not a numeric line"):
        read_wrdata(CASES / "thd_garbled" / "thd.dat")


def test_params(tmp_path):
    path = write(tmp_path / "a.par", "# note\nfsig = 5000\nperiods = 4\nnames = t4 out\n")
    params = read_params(path, required=("fsig", "periods"), optional=("names",), text=("names",))
    assert params == {"fsig": 5000.0, "periods": 4.0, "names": "t4 out"}


@pytest.mark.parametrize("text, message", [
    ("fsig = 5000\n", "missing periods"),
    ("fsig = 5k\nperiods = 4\n", "not a number"),
    ("fsig = 5000\nperiods = 4\nspeed = 1\n", "unknown key"),
    ("fsig = 5000\nperiods = 4\nperiods = 5\n", "given twice"),
    ("fsig 5000\nperiods = 4\n", "expected"),
])
def test_params_reject(tmp_path, text, message):
    with pytest.raises(MeasError, match=message):
        read_params(write(tmp_path / "a.par", text), required=("fsig", "periods"))


# THD

def test_thd_known_harmonics():
    fsig, step = 5000.0, 1e-7
    time = np.arange(8000) * step
    harmonics = {2: (-66.0, 1.1), 3: (-60.0, -0.7)}
    result = thd(sine(time, fsig, 1.0, 0.3, harmonics, dc=1.3), step, fsig)
    assert result.periods == 4 and result.samples == 8000
    assert result.harmonics_dbc[2] == pytest.approx(-66.0, abs=0.01)
    assert result.harmonics_dbc[3] == pytest.approx(-60.0, abs=0.01)
    assert result.harmonics_dbc[4] < -200
    assert result.thd_dbc == pytest.approx(10 * math.log10(10**-6.6 + 10**-6.0), abs=0.01)
    assert result.amplitude == pytest.approx(1.0, rel=1e-9)
    assert result.phase == pytest.approx(0.3, abs=1e-9)
    assert result.dc == pytest.approx(1.3, rel=1e-9)


def test_thd_swapped_levels():
    fsig, step = 5000.0, 1e-7
    time = np.arange(8000) * step
    result = thd(sine(time, fsig, 0.5, -1.0, {2: (-60.0, -0.7), 3: (-66.0, 1.1)}), step, fsig)
    assert result.harmonics_dbc[2] == pytest.approx(-60.0, abs=0.01)
    assert result.harmonics_dbc[3] == pytest.approx(-66.0, abs=0.01)
    assert result.amplitude == pytest.approx(0.5, rel=1e-9)


def test_thd_case_last_periods():
    wave = read_wrdata(CASES / "thd_sine" / "thd.dat")
    out = thd(wave.signals[0], wave.step, 5000, periods=4)
    tap = thd(wave.signals[1], wave.step, 5000, periods=4)
    assert out.samples == 256
    assert out.harmonics_dbc[2] == pytest.approx(-66.0, abs=0.02)
    assert out.harmonics_dbc[3] == pytest.approx(-60.0, abs=0.02)
    assert tap.harmonics_dbc[3] == pytest.approx(-80.0, abs=0.05)
    assert tap.harmonics_dbc[5] == pytest.approx(-86.0, abs=0.05)
    assert tap.harmonics_dbc[2] < -140
    assert tap.amplitude == pytest.approx(0.25, rel=1e-6)


def test_thd_refresh_tones_on_whole_bins():
    # Two periods at 5 kHz hold 625 periods of the refresh at 50 MHz/32, so its tones, their
    # sidebands and their aliases at the 10 MHz sample rate fall on whole bins. One period holds
    # 312.5, and the same tones leak into the harmonics. The tones stop short of the clock,
    # whose multiples fold onto the signal's own bins at this sample rate.
    fsig, step, f_refresh = 5000.0, 1e-7, 50e6 / 32
    time = np.arange(4000) * step
    harmonics = {2: (-112.0, 0.4), 3: (-121.0, -1.2)}
    clean = sine(time, fsig, 1.0, 0.0, harmonics, dc=1.3)
    tones = sum(1e-3 * np.cos(2 * math.pi * (order * f_refresh + side * fsig) * time + order)
                for order in range(1, 32) for side in (-1, 0, 1))
    result = thd(clean + tones, step, fsig, periods=2)
    assert result.harmonics_dbc[2] == pytest.approx(-112.0, abs=1e-3)
    assert result.harmonics_dbc[3] == pytest.approx(-121.0, abs=1e-3)
    leaky = thd((clean + tones)[:2000], step, fsig, periods=1)
    assert leaky.harmonics_dbc[2] > -110


def test_thd_truncated_case_fails():
    wave = read_wrdata(CASES / "thd_truncated" / "thd.dat")
    with pytest.raises(MeasError, match="shorter than 4 periods"):
        thd(wave.signals[0], wave.step, 5000, periods=4)


def test_thd_incoherent_fails():
    time = np.arange(8000) * 1e-7
    signal = sine(time, 5000, 1.0, 0.0, {})
    with pytest.raises(MeasError, match="not a whole number"):
        thd(signal, 1e-7, 5010, periods=4)
    with pytest.raises(MeasError, match="not a whole number"):
        thd(signal[:7000], 1e-7, 5000)


def test_thd_nyquist_fails():
    time = np.arange(64) * 1e-5
    with pytest.raises(MeasError, match="half the sample rate"):
        thd(sine(time, 6250, 1.0, 0.0, {}), 1e-5, 6250)


# SETTLING

@pytest.mark.parametrize("initial, final", [(0.8, 1.8), (1.8, 0.8)])
def test_settle_first_order(initial, final):
    tau, step_time = 100e-9, 1e-6
    time = np.arange(401) * 10e-9
    result = settle(time, first_order(time, step_time, initial, final, tau), step_time, window=0.5e-6)
    assert result.settle_time == pytest.approx(tau * LN_1000, rel=1e-3)
    assert result.step == pytest.approx(final - initial, rel=1e-6)


def test_settle_band():
    tau = 100e-9
    time = np.arange(401) * 10e-9
    result = settle(time, first_order(time, 1e-6, 0.0, 1.0, tau), 1e-6, window=0.5e-6, band=0.01)
    assert result.settle_time == pytest.approx(tau * math.log(100), rel=1e-3)


@pytest.mark.parametrize("early, late", [(0.05, 0.003), (0.003, 0.05)])
def test_settle_takes_last_excursion(early, late):
    time = np.arange(601) * 10e-9
    values = np.where(time > 1e-6, 1.0, 0.0)
    values[(time > 1.5e-6) & (time < 1.6e-6)] += early
    values[(time > 2.5e-6) & (time < 2.6e-6)] -= late
    result = settle(time, values, 1e-6, window=1e-6)
    assert result.settle_time == pytest.approx(2.6e-6 - 1e-6, abs=10e-9)


def test_settle_not_settled_fails():
    time = np.arange(401) * 10e-9
    values = first_order(time, 1e-6, 0.0, 1.0, 1e-6)
    with pytest.raises(MeasError, match="not settled"):
        settle(time, values, 1e-6, window=0.5e-6)


def test_settle_short_or_flat_fails():
    time = np.arange(5) * 1e-6
    with pytest.raises(MeasError, match="points"):
        settle(time, np.ones(5), 1e-6, window=1e-6)
    time = np.arange(101) * 1e-8
    with pytest.raises(MeasError, match="no step"):
        settle(time, np.ones(101), 0.2e-6, window=0.2e-6)
    with pytest.raises(MeasError, match="does not fit"):
        settle(time, np.ones(101), 0.9e-6, window=0.2e-6)


# POST SCRIPTS

def test_post_thd():
    done, figures = run_post("post_thd.py", CASES / "thd_sine")
    assert done.returncode == 0, done.stderr
    assert figures["thd_dbc"] == pytest.approx(10 * math.log10(10**-6.6 + 10**-6.0), abs=0.02)
    assert figures["hd2_dbc"] == pytest.approx(-66.0, abs=0.02)
    assert figures["hd3_dbc"] == pytest.approx(-60.0, abs=0.02)
    assert figures["vpp_out"] == pytest.approx(2.0, rel=1e-5)
    assert figures["dc_out"] == pytest.approx(1.3, rel=1e-5)
    assert figures["thd_dbc_tap"] == pytest.approx(10 * math.log10(10**-8 + 10**-8.6), abs=0.05)
    assert figures["vpp_tap"] == pytest.approx(0.5, rel=1e-5)


@pytest.mark.parametrize("case, message", [
    ("thd_truncated", "shorter than 4 periods"),
    ("thd_garbled", "not a numeric line"),
])
def test_post_thd_fails(case, message):
    done, figures = run_post("post_thd.py", CASES / case)
    assert done.returncode != 0
    assert message in done.stderr
    assert not figures


def test_post_thd_missing_folder(tmp_path):
    done, _ = run_post("post_thd.py", tmp_path)
    assert done.returncode != 0 and "no such file" in done.stderr


@pytest.mark.parametrize("case", ["step_slow_rise", "step_slow_fall"])
def test_post_step_worst(case):
    done, figures = run_post("post_step.py", CASES / case)
    assert done.returncode == 0, done.stderr
    slow, fast = 0.1 * LN_1000, 0.05 * LN_1000
    assert figures["settle_us"] == pytest.approx(slow, rel=1e-3)
    rise, fall = (slow, fast) if case == "step_slow_rise" else (fast, slow)
    assert figures["settle_rise_us"] == pytest.approx(rise, rel=1e-3)
    assert figures["settle_fall_us"] == pytest.approx(fall, rel=1e-3)
    assert figures["step_v"] == pytest.approx(1.0, rel=1e-6)


def test_post_step_garbled(tmp_path):
    lines = (CASES / "step_slow_rise" / "step.dat").read_text().splitlines(keepends=True)
    write(tmp_path / "step.dat", "".join(lines[:300] + ["garbage\n"] + lines[300:]))
    write(tmp_path / "step.par", (CASES / "step_slow_rise" / "step.par").read_text())
    done, figures = run_post("post_step.py", tmp_path)
    assert done.returncode != 0 and "not a numeric line" in done.stderr
    assert not figures
