import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import compare_runs  # noqa: E402
import run_cost  # noqa: E402

LOG = """Accepted timepoints = {accepted}

Rejected timepoints = {rejected}

Transient iterations = {iterations}
"""


def make_run(spec, bench, name, seconds, accepted, rejected=10, iterations=100):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text(LOG.format(accepted=accepted, rejected=rejected, iterations=iterations))
    start = 1_000_000.0
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (start + seconds, start + seconds))


def test_cost_sums_benches_and_finds_longest(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "step", "tt", 60, 4000)
    make_run(spec, "step", "ff_cold", 120, 5000)
    make_run(spec, "ripple", "tt", 30, 11000)
    runs = run_cost.collect(tmp_path)
    text = run_cost.table(runs, by_run=True)
    assert "| step | 2 | 3.0 | ff_cold | 2.0 |" in text
    assert "| ripple | 1 | 0.5 | tt | 0.5 |" in text
    assert "Run-minutes in all: 3.5. Longest run: step ff_cold, 2.0 min." in text
    assert "| step | tt | 1.00 | 4,000 | 10 | 100 |" in text


def test_cost_longest_in_either_order(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "step", "ff_cold", 120, 5000)
    make_run(spec, "step", "tt", 60, 4000)
    assert "Longest run: step ff_cold, 2.0 min." in run_cost.table(run_cost.collect(tmp_path))


def test_cost_fails_on_missing_or_empty_run(tmp_path):
    with pytest.raises(run_cost.CostError):
        run_cost.collect(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(run_cost.CostError):
        run_cost.collect(tmp_path)


def write_values(folder, rows):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},us,layout" for row, where, value in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


BOUNDS = {"settle_g1": (None, 2.0, False), "ugf": (2.5, None, False), "ugf_stretch": (4.0, None, True)}


def compare(folder, old_rows, new_rows, bounds=BOUNDS):
    write_values(folder / "old", old_rows)
    write_values(folder / "new", new_rows)
    return compare_runs.compare(compare_runs.values(folder / "old"), compare_runs.values(folder / "new"), bounds)


def test_compare_within_and_beyond_a_tenth(tmp_path):
    text, misses = compare(tmp_path, [("settle_g1", "tt", 0.5), ("ugf", "tt", 4.0)],
                           [("settle_g1", "tt", 0.6), ("ugf", "tt", 3.8)])
    # 0.1 us against 0.15 us allowed; 0.2 MHz against 0.15 MHz allowed
    assert "| settle_g1 | tt | 0.5 | 0.6 | 0.1 | 0.15 | yes |" in text
    assert "| ugf | tt | 4 | 3.8 | 0.2 | 0.15 | no |" in text
    assert misses == 1


def test_compare_counts_a_missing_figure_and_spares_stretch(tmp_path):
    text, misses = compare(tmp_path, [("settle_g1", "tt", 0.5), ("ugf_stretch", "tt", 4.05)],
                           [("ugf_stretch", "tt", 3.9)])
    assert "no figure" in text
    assert "| ugf_stretch | tt | 4.05 | 3.9 | 0.15 | 0.005 | no (stretch) |" in text
    assert misses == 1


def test_compare_fails_on_garbled_values(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("name;figure\nx;1\n")
    with pytest.raises(compare_runs.CompareError):
        compare_runs.values(tmp_path)
    with pytest.raises(compare_runs.CompareError):
        compare_runs.values(tmp_path / "missing")


def test_compare_zero_distance_unmoved_is_within(tmp_path):
    bounds = {"rtl_bench": (None, 0, False)}
    text, misses = compare(tmp_path / "still", [("rtl_bench", "tt", 0)], [("rtl_bench", "tt", 0)], bounds)
    assert "| yes |" in text and misses == 0
    _, misses = compare(tmp_path / "moved", [("rtl_bench", "tt", 0)], [("rtl_bench", "tt", 1)], bounds)
    assert misses == 1


def test_by_row_picks_the_largest_share_in_either_order(tmp_path):
    rows_old = [("settle_g1", "tt", 0.5), ("settle_g1", "ss_hot", 0.6)]
    for order in (rows_old, rows_old[::-1]):
        folder = tmp_path / f"old{len(list(tmp_path.iterdir()))}"
        write_values(folder, order)
        write_values(folder / "new", [("settle_g1", "tt", 0.51), ("settle_g1", "ss_hot", 0.7)])
        text = compare_runs.by_row(compare_runs.values(folder), compare_runs.values(folder / "new"), BOUNDS)
        # 0.1 us against a tenth of 1.4 us at ss_hot, 0.01 against 0.15 at tt
        assert "| settle_g1 | 2 of 2 | 0.71 | ss_hot | 0.6 | 0.7 |" in text
