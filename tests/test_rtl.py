import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "cuedrive_ctrl.sv", ROOT / "rtl" / "cuedrive_ctrl_cosim.sv"]
CHECK = ROOT / "tests" / "rtl" / "cuedrive_ctrl_check.sv"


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
    return subprocess.run(
        [tool("vvp"), "-n", str(program)], capture_output=True, text=True, timeout=120
    )


def test_first_line_is_one_sentence():
    for source in SOURCES:
        first = source.read_text().splitlines()[0]
        assert re.fullmatch(r"// [A-Z][^.]*\.", first), f"{source.name}: {first}"


def test_cosim_wrapper_compiles(tmp_path):
    compile_rtl(tmp_path, "cuedrive_ctrl_cosim", SOURCES)


def test_self_check_passes(tmp_path):
    result = run_check(compile_rtl(tmp_path, "cuedrive_ctrl_check", [SOURCES[0], CHECK]))
    figures = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert figures == ["0"], result.stdout + result.stderr
    assert result.returncode == 0, result.stdout + result.stderr


def test_self_check_catches_a_missing_overlap(tmp_path):
    text = SOURCES[0].read_text()
    assert "sel_o    <= gain_now | gain_sync;" in text
    broken = tmp_path / "cuedrive_ctrl.sv"
    broken.write_text(text.replace("sel_o    <= gain_now | gain_sync;", "sel_o <= gain_sync;"))
    result = run_check(compile_rtl(tmp_path, "cuedrive_ctrl_check", [broken, CHECK]))
    assert result.returncode != 0
    assert "without overlap" in result.stdout


SHARE_LINE = "phi_share_o <= phase_next == PHASE_SHARE || phase_next == PHASE_SHARE_LAST;"
PRE_LINE = "phi_pre_o   <= phase_next == PHASE_PRE || phase_next == PHASE_PRE_LAST;"

# share of one clock, of three and of none, precharge of one clock, precharge running into the share
BROKEN_SCHEDULES = [
    (
        SHARE_LINE,
        "phi_share_o <= phase_next == PHASE_SHARE;",
        "share phase shorter than two clocks",
    ),
    (
        SHARE_LINE,
        "phi_share_o <= phase_next >= PHASE_SHARE && phase_next <= PHASE_SHARE_LAST + 1'b1;",
        "share phase longer than two clocks",
    ),
    (
        SHARE_LINE,
        "phi_share_o <= 1'b0;",
        "0 share phases in a period, not one",
    ),
    (
        PRE_LINE,
        "phi_pre_o   <= phase_next == PHASE_PRE;",
        "precharge shorter than two clocks",
    ),
    (
        PRE_LINE,
        "phi_pre_o   <= phase_next <= PHASE_SHARE;",
        "precharge overlaps the share phase",
    ),
]


@pytest.mark.parametrize("line, broken_line, message", BROKEN_SCHEDULES)
def test_self_check_catches_a_broken_schedule(tmp_path, line, broken_line, message):
    text = SOURCES[0].read_text()
    assert text.count(line) == 1
    broken = tmp_path / "cuedrive_ctrl.sv"
    broken.write_text(text.replace(line, broken_line))
    result = run_check(compile_rtl(tmp_path, "cuedrive_ctrl_check", [broken, CHECK]))
    assert result.returncode != 0
    assert message in result.stdout
    assert re.search(r"^failures = [1-9]\d*$", result.stdout, re.MULTILINE), result.stdout


def test_self_check_passes_at_the_shortest_period(tmp_path):
    options = ["-P", "cuedrive_ctrl_check.SHORT_DIV=6"]
    result = run_check(compile_rtl(tmp_path, "cuedrive_ctrl_check", [SOURCES[0], CHECK], options))
    assert re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE) == ["0"], result.stdout
    assert "(REFRESH_DIV 6)" in result.stdout
    assert result.returncode == 0, result.stdout + result.stderr


def test_short_refresh_period_is_rejected(tmp_path):
    result = subprocess.run(
        [
            tool("iverilog"),
            "-g2012",
            "-s",
            "cuedrive_ctrl_check",
            "-P",
            "cuedrive_ctrl_check.SHORT_DIV=5",
            "-o",
            str(tmp_path / "short.vvp"),
            str(SOURCES[0]),
            str(CHECK),
        ],
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "REFRESH_DIV must be at least 6" in result.stdout + result.stderr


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
