import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "cuedrive_ctrl.sv", ROOT / "rtl" / "cuedrive_ctrl_cosim.sv"]
BENCH_DIR = ROOT / "benches" / "rtl"
BENCH = [BENCH_DIR / "cuedrive_pins.sv", BENCH_DIR / "cuedrive_ctrl_bench.sv"]
RESET = BENCH_DIR / "cuedrive_ctrl_reset.sv"
RUNNER = BENCH_DIR / "run_rtl.py"

sys.path.insert(0, str(BENCH_DIR))
import run_rtl  # noqa: E402


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the control logic cannot be checked")
    return path


def compile_rtl(tmp_path, top, sources, options=()):
    output = tmp_path / f"{top}.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", top, *options, "-o", str(output), *map(str, sources)],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    return output


def run_check(program):
    return subprocess.run([tool("vvp"), "-n", str(program)], capture_output=True, text=True)


def failures(result):
    figures = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert len(figures) == 1, result.stdout + result.stderr
    assert result.returncode == 0, result.stdout + result.stderr
    return int(figures[0])


def broken_rtl(tmp_path, line, broken_line):
    text = SOURCES[0].read_text()
    assert text.count(line) == 1, line
    broken = tmp_path / "cuedrive_ctrl.sv"
    broken.write_text(text.replace(line, broken_line))
    return broken


def run_bench(tmp_path, rtl, options=()):
    return run_check(compile_rtl(tmp_path, "cuedrive_ctrl_bench", [rtl, *BENCH], options))


# SOURCES
def test_first_line_is_one_sentence():
    for source in [*SOURCES, *BENCH, RESET]:
        first = source.read_text().splitlines()[0]
        assert re.fullmatch(r"// [A-Z][^.]*\.", first), f"{source.name}: {first}"


def test_cosim_wrapper_compiles(tmp_path):
    compile_rtl(tmp_path, "cuedrive_ctrl_cosim", SOURCES)


# TESTBENCH ON THE CLEAN LOGIC
@pytest.mark.parametrize("period_ps", [20000, 30000, 40000])
def test_bench_passes(tmp_path, period_ps):
    result = run_bench(tmp_path, SOURCES[0], ["-P", f"cuedrive_ctrl_bench.PERIOD_PS={period_ps}"])
    assert failures(result) == 0, result.stdout
    assert f"clock {1e6 / period_ps:.3f} MHz" in result.stdout


def test_bench_passes_at_the_shortest_period(tmp_path):
    result = run_bench(tmp_path, SOURCES[0], ["-P", "cuedrive_ctrl_bench.SHORT_DIV=6"])
    assert failures(result) == 0, result.stdout
    assert "(REFRESH_DIV 6)" in result.stdout


def test_short_refresh_period_is_rejected(tmp_path):
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "cuedrive_ctrl_bench",
         "-P", "cuedrive_ctrl_bench.SHORT_DIV=5", "-o", str(tmp_path / "short.vvp"),
         str(SOURCES[0]), *map(str, BENCH)],
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "REFRESH_DIV must be at least 6" in result.stdout + result.stderr


# TESTBENCH ON BROKEN LOGIC
SHARE_LINE = "phi_share_o <= phase_next == PHASE_SHARE || phase_next == PHASE_SHARE_LAST;"
PRE_LINE = "phi_pre_o   <= phase_next == PHASE_PRE || phase_next == PHASE_PRE_LAST;"
SHARE_START = "PHASE_SHARE = PHASE_BITS'(3);"
OVERLAP_LINE = "sel_o    <= gain_now | gain_sync;"
STABLE_LINE = "assign stable  = gain_sync == gain_last;"
HOLD_END = "if (hold_count == HOLD_LAST) begin"
ERR_LINE = "err_o <= !one_hot;"

# Each case breaks one rule and names a message of the logic's checks or of the pin model.
BROKEN = [
    (OVERLAP_LINE, "sel_o <= gain_sync;", "without overlap"),
    (OVERLAP_LINE, "sel_o <= gain_sync;", "pins: inn open"),
    (STABLE_LINE, "assign stable  = 1'b1;", "err_o on a skewed change"),
    (ERR_LINE, "err_o <= 1'b0;", "err_o low on an illegal code"),
    (SHARE_LINE, "phi_share_o <= phase_next == PHASE_SHARE;", "share phase shorter than two clocks"),
    (
        SHARE_LINE,
        "phi_share_o <= phase_next >= PHASE_SHARE && phase_next <= PHASE_SHARE_LAST + 1'b1;",
        "share phase longer than two clocks",
    ),
    (SHARE_LINE, "phi_share_o <= 1'b0;", "0 share phases in a period, not one"),
    (PRE_LINE, "phi_pre_o   <= phase_next == PHASE_PRE;", "precharge shorter than two clocks"),
    (PRE_LINE, "phi_pre_o   <= phase_next <= PHASE_SHARE;", "precharge overlaps the share phase"),
    (SHARE_START, "PHASE_SHARE = PHASE_BITS'(2);", "pins: precharge and share pairs on together"),
    (HOLD_END, "if (hold_count == COUNT_BITS'(127)) begin", "ready with Cb"),
    (HOLD_END, "if (hold_count == COUNT_BITS'(127)) begin", "hold shorter than 10 us"),
]


@pytest.mark.parametrize("line, broken_line, message", BROKEN)
def test_bench_catches_broken_logic(tmp_path, line, broken_line, message):
    result = run_bench(tmp_path, broken_rtl(tmp_path, line, broken_line))
    assert failures(result) > 0, result.stdout
    assert message in result.stdout, result.stdout


def test_bench_catches_a_slow_refresh_at_the_lowest_clock(tmp_path):
    rtl = broken_rtl(tmp_path, "REFRESH_DIV = 32", "REFRESH_DIV = 512")
    result = run_bench(tmp_path, rtl, ["-P", "cuedrive_ctrl_bench.PERIOD_PS=40000"])
    assert failures(result) > 0, result.stdout
    assert "35 us after a disturbance" in result.stdout


def test_pin_model_catches_skew_longer_than_the_overlap(tmp_path):
    result = run_bench(tmp_path, SOURCES[0], ["-P", "cuedrive_ctrl_bench.SHIFT_SLOW_NS=25.0"])
    assert failures(result) > 0, result.stdout
    assert "pins: inn open" in result.stdout


def test_bench_stops_on_its_clock_limit(tmp_path):
    result = run_bench(tmp_path, SOURCES[0], ["-P", "cuedrive_ctrl_bench.MAX_CYCLES=1000"])
    assert result.returncode != 0
    assert "failures =" not in result.stdout


# RESET TEST
def unknown_outputs(result):
    figures = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert len(figures) == 1 and result.returncode == 0, result.stdout + result.stderr
    return int(figures[0])


def test_reset_test_passes(tmp_path):
    result = run_check(compile_rtl(tmp_path, "cuedrive_ctrl_reset", [SOURCES[0], RESET]))
    assert unknown_outputs(result) == 0, result.stdout


def test_reset_test_counts_each_unreset_output(tmp_path):
    text = SOURCES[0].read_text()
    for line in ("ready_o    <= 1'b0;", "err_o    <= 1'b0;"):
        assert text.count(line) == 1
        text = text.replace(line, "")
    broken = tmp_path / "cuedrive_ctrl.sv"
    broken.write_text(text)
    result = run_check(compile_rtl(tmp_path, "cuedrive_ctrl_reset", [broken, RESET]))
    assert unknown_outputs(result) == 2, result.stdout
    assert "ready_o = x" in result.stdout and "err_o = x" in result.stdout


# RUNNER
def test_runner_prints_both_figures(tmp_path):
    result = subprocess.run([sys.executable, str(RUNNER), "--out", str(tmp_path), "--check"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE) == [
        ("failures", "0"), ("unknown_outputs", "0")]


def test_runner_reports_a_fault_and_fails_on_check(tmp_path):
    rtl = broken_rtl(tmp_path, STABLE_LINE, "assign stable  = 1'b1;")
    result = subprocess.run(
        [sys.executable, str(RUNNER), "--out", str(tmp_path / "run"), "--rtl", str(rtl),
         "--check"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    count = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert count and int(count[0]) >= 3, result.stdout


@pytest.mark.parametrize("content", [None, "module cuedrive_ctrl (\n"])
def test_runner_fails_without_a_working_source(tmp_path, content):
    rtl = tmp_path / "cuedrive_ctrl.sv"
    if content is not None:
        rtl.write_text(content)
    result = subprocess.run(
        [sys.executable, str(RUNNER), "--out", str(tmp_path / "run"), "--rtl", str(rtl)],
        capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "failures =" not in result.stdout
    assert ("missing" if content is None else "iverilog failed") in result.stderr


@pytest.mark.parametrize("text", ["", "failures = \n", "failures = 1\nfailures = 0\n",
                                  "failures = -1\n"])
def test_runner_rejects_a_garbled_log(text):
    with pytest.raises(run_rtl.BenchError):
        run_rtl.figure(text, "failures", "case")


def test_runner_reads_one_figure():
    assert run_rtl.figure("FAIL at 1 ns: x\nfailures = 12\n", "failures", "case") == 12


# CO-SIMULATION WRAPPER
COSIM_ORDER = """
module cosim_order;
  logic [5:0] pins_i = 6'b000001;
  logic [7:0] pins_o;
  logic [3:0] seen = '0;
  int failures = 0;

  cuedrive_ctrl_cosim wrapper (.pins_i(pins_i), .pins_o(pins_o));

  always #10 pins_i[5] = !pins_i[5];

  always @(posedge pins_i[5]) begin
    #1;
    if (pins_o !== {wrapper.ctrl.sel_o, wrapper.ctrl.phi_share_o, wrapper.ctrl.phi_pre_o,
                    wrapper.ctrl.err_o, wrapper.ctrl.ready_o})
      failures++;
    seen |= pins_o[3:0];
  end

  initial begin
    #45 pins_i[4] = 1'b1;
    #12000 pins_i[3:0] = 4'b0000;
    #200 pins_i[3:0] = 4'b0100;
    #2000;
    $display("order failures = %0d seen = %b sel = %b", failures, seen, pins_o[7:4]);
    $finish;
  end
endmodule
"""


def test_cosim_vector_order(tmp_path):
    bench = tmp_path / "cosim_order.sv"
    bench.write_text(COSIM_ORDER)
    result = run_check(compile_rtl(tmp_path, "cosim_order", [*SOURCES, bench]))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "order failures = 0 seen = 1111 sel = 0100" in result.stdout, result.stdout
