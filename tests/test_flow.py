import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

TIMING = """\
Startpoint: sel_o[0]$_DFFE_PN1P_
           14.587   slack (MET)
worst slack max 14.5868
worst slack min 0.1027
"""


# SLACKS
def test_slacks_are_read_in_place():
    assert flow.parse_slacks(TIMING, "slow") == (14.5868, 0.1027)


def test_slack_order_does_not_swap_setup_and_hold():
    text = "worst slack min -0.0420\nworst slack max 7.25\n"
    assert flow.parse_slacks(text, "fast") == (7.25, -0.042)


@pytest.mark.parametrize("text, message", [
    ("", "no 'worst slack max'"),
    ("worst slack max 1.0\n", "no 'worst slack min'"),
    ("worst slack max 1.0\nworst slack min abc\n", "not a number"),
    ("worst slack max INF\nworst slack min 0.2\n", "no path was timed"),
    ("worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.2\n", "two"),
])
def test_bad_timing_reports_fail(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_slacks(text, "slow")


def test_untimed_paths_fail():
    flow.check_constraints(TIMING, "slow")
    with pytest.raises(flow.FlowError, match="untimed"):
        flow.check_constraints(TIMING + "Warning: There are 4 unconstrained endpoints.\n", "slow")


# ROUTING AND SIZE
def test_route_violations_are_read():
    assert flow.route_violations({"detailedroute__route__drc_errors": 0}) == 0
    assert flow.route_violations({"detailedroute__route__drc_errors": 3}) == 3


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": "none"},
                                     {"detailedroute__route__drc_errors": -1},
                                     {"detailedroute__route__drc_errors": True}])
def test_bad_route_metrics_fail(metrics):
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics)


FINAL = {
    "finish__design__instance__area__stdcell": 4378.15,
    "finish__design__instance__count__stdcell": 236,
    "finish__design__core__area": 7678.54,
    "finish__design__die__area": 15324.0,
}


def test_design_size_is_read():
    assert flow.design_size(FINAL) == (4378.15, 236, 7678.54, 15324.0)


@pytest.mark.parametrize("change", [
    {"finish__design__instance__count__stdcell": None},
    {"finish__design__instance__area__stdcell": 0},
    {"finish__design__core__area": 100.0},
    {"finish__design__die__area": 5000.0},
])
def test_bad_design_size_fails(change):
    metrics = {key: value for key, value in {**FINAL, **change}.items() if value is not None}
    with pytest.raises(flow.FlowError):
        flow.design_size(metrics)


def test_missing_and_garbled_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_metrics(tmp_path / "5_2_route.json")
    garbled = tmp_path / "6_report.json"
    garbled.write_text('{"finish__design__core__area": 76')
    with pytest.raises(flow.FlowError, match="not valid JSON"):
        flow.read_metrics(garbled)
    whole = tmp_path / "5_2_route.json"
    whole.write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    assert flow.route_violations(flow.read_metrics(whole)) == 2


# COMMAND LINE
def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main([]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_report_of_a_missing_run_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", "/opt/orfs/flow")
    missing = tmp_path / "nothing"
    assert flow.main([str(missing), "--report-only"]) == 1
    assert "is not a folder" in capsys.readouterr().err
    assert not missing.exists()


def test_wrong_flow_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert flow.main([str(tmp_path / "run")]) == 1
    assert "no OpenROAD-flow-scripts Makefile" in capsys.readouterr().err


# CONFIGURATION
def test_config_matches_the_timed_corners():
    config = (ROOT / "flow" / "config.mk").read_text()
    assert re.search(r"^export CORNERS = slow fast$", config, re.MULTILINE)
    for corner, liberty in flow.LIBERTY.items():
        assert f"{corner.upper()}_LIB_FILES = $(PLATFORM_DIR)/lib/{liberty}" in config
    assert re.search(r"^export NUM_CORES = 2$", config, re.MULTILINE)
    assert re.search(r"^export OR_SEED = \d+$", config, re.MULTILINE)


def test_constraints_carry_the_clock_and_derate():
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    assert "set clk_period 20.0" in sdc
    assert "set_timing_derate -early 0.95" in sdc and "set_timing_derate -late 1.05" in sdc
    timing = (ROOT / "flow" / "timing.tcl").read_text()
    assert "set_timing_derate -early 0.95" in timing and "set_timing_derate -late 1.05" in timing
