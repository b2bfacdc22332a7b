import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402
import model_sweep  # noqa: E402
from meas import MeasError  # noqa: E402


def test_columns_of_wrdata(tmp_path):
    path = tmp_path / "step.dat"
    time = np.linspace(0, 1e-6, 5)
    np.savetxt(path, np.column_stack([time, 2 * time, time, -3 * time]))
    read_time, out, supply = bench.read_columns(path, 2)
    assert np.allclose(read_time, time)
    assert np.allclose(out, 2 * time)
    assert np.allclose(supply, -3 * time)


def test_columns_wrong_count(tmp_path):
    path = tmp_path / "step.dat"
    np.savetxt(path, np.ones((4, 4)))
    with pytest.raises(MeasError, match="expected 6"):
        bench.read_columns(path, 3)
    with pytest.raises(MeasError, match="no such file"):
        bench.read_columns(tmp_path / "missing.dat", 1)


def test_simulation_error_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="ngspice failed"):
        bench.simulate(tmp_path, "broken", "broken deck\nR1 a 0 1k\n.control\nnosuchcommand\n.endc\n.end\n")


def test_corner_from_header(tmp_path):
    folder = tmp_path / "ss_hot"
    folder.mkdir()
    (folder / "header.spice").write_text("* ss_hot\n.temp 125\n.param vdd=3.0\n.param vddd=1.08\n")
    (folder / "model_card.spice").write_text(".model cuedrive_fit cuedrive\n+ gm1=1e-5\n")
    name, vdd, temp, card = model_sweep.corner_of(folder)
    assert (name, vdd, temp) == ("ss_hot", 3.0, 125.0)
    assert card == folder / "model_card.spice"


def test_corner_garbled_header(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "model_card.spice").write_text(".model cuedrive_fit cuedrive\n")
    with pytest.raises(MeasError, match="no such file"):
        model_sweep.corner_of(folder)
    (folder / "header.spice").write_text("* tt\n.temp 27\n")
    with pytest.raises(MeasError, match="no .param vdd"):
        model_sweep.corner_of(folder)
