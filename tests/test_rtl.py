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


def compile_rtl(tmp_path, top, sources):
    output = tmp_path / f"{top}.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", top, "-o", str(output), *map(str, sources)],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    return output


def test_first_line_is_one_sentence():
    for source in SOURCES:
        first = source.read_text().splitlines()[0]
        assert re.fullmatch(r"// [A-Z][^.]*\.", first), f"{source.name}: {first}"


def test_cosim_wrapper_compiles(tmp_path):
    compile_rtl(tmp_path, "cuedrive_ctrl_cosim", SOURCES)


def test_self_check_passes(tmp_path):
    program = compile_rtl(tmp_path, "cuedrive_ctrl_check", [SOURCES[0], CHECK])
    result = subprocess.run(
        [tool("vvp"), "-n", str(program)], capture_output=True, text=True, timeout=120
    )
    figures = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert figures == ["0"], result.stdout + result.stderr
    assert result.returncode == 0, result.stdout + result.stderr


def test_self_check_catches_a_missing_overlap(tmp_path):
    text = SOURCES[0].read_text()
    assert "sel_o    <= gain_now | gain_sync;" in text
    broken = tmp_path / "cuedrive_ctrl.sv"
    broken.write_text(text.replace("sel_o    <= gain_now | gain_sync;", "sel_o <= gain_sync;"))
    program = compile_rtl(tmp_path, "cuedrive_ctrl_check", [broken, CHECK])
    result = subprocess.run(
        [tool("vvp"), "-n", str(program)], capture_output=True, text=True, timeout=120
    )
    assert result.returncode != 0
    assert "without overlap" in result.stdout
