import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(SCRIPT.parent))

import rules  # noqa: E402

# Layer numbers and rule values are written out here, not taken from the script, so that a slip
# in the script's tables shows up as a failing case.
KIT = {
    "activ": (1, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]
LOWER_METALS = METALS[:5]
SPACING = {  # line wider than, minimum space
    "metal1": (0.30, 0.22),
    "metal2": (0.39, 0.24),
    "metal3": (0.39, 0.24),
    "metal4": (0.39, 0.24),
    "metal5": (0.39, 0.24),
}
FIGURES = ["lub_nplus_um2", "lub_ties", "lub_far_um2", "lub_worst_um"] + \
    [f"wide_space_{metal}" for metal in METALS] + ["wide_space_violations"]
FIGURE_LINE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?|inf)$")


# DRAWING

def draw(path, shapes, top="cuedrive_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*KIT[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def nplus(x1, y1, x2, y2):
    return [("activ", (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return [("activ", (x1, y1, x2, y2)), ("psd", (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def mirrored(shapes):
    return [(layer, (-x2, y1, -x1, y2)) for layer, (x1, y1, x2, y2) in reversed(shapes)]


def line_pair(layer, wide, neighbour, space, run, neighbour_run=None, mirror=False):
    neighbour_run = run if neighbour_run is None else neighbour_run
    bottom = (run - neighbour_run) / 2
    shapes = [
        (layer, (0, 0, wide, run)),
        (layer, (wide + space, bottom, wide + space + neighbour, bottom + neighbour_run)),
    ]
    return mirrored(shapes) if mirror else shapes


# RUNNING

def parse(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"unparsed line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    assert list(figures) == FIGURES
    return figures


def measure(path, capsys, top=None):
    arguments = [str(path)] + (["--top", top] if top else [])
    assert rules.main(arguments) == 0
    return parse(capsys.readouterr().out)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def assert_wide(figures, counts):
    for metal in METALS:
        assert figures[f"wide_space_{metal}"] == counts.get(metal, 0), metal
    assert figures["wide_space_violations"] == sum(counts.values())


# KIT LAYERS

def test_layers_match_kit_layer_properties():
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    text = properties.read_text()
    sources = {}
    for entry in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>(.*?)</name>", entry)
        source = re.search(r"<source>(\d+)/(\d+)(?:@\d+)?</source>", entry)
        if name and source:
            sources[name.group(1)] = (int(source.group(1)), int(source.group(2)))

    kit_names = {
        "activ": "Activ.drawing", "nsd_block": "nSD.block", "psd": "pSD.drawing",
        "nwell": "NWell.drawing", "pwell": "PWell.drawing", "pwell_block": "PWell.block",
        "metal1": "Metal1.drawing", "metal2": "Metal2.drawing", "metal3": "Metal3.drawing",
        "metal4": "Metal4.drawing", "metal5": "Metal5.drawing", "topmetal2": "TopMetal2.drawing",
    }
    assert set(rules.LAYERS) == set(kit_names)
    for name, kit_name in kit_names.items():
        assert rules.LAYERS[name] == sources[kit_name], name
    for name, layer in KIT.items():
        assert layer == sources[kit_names[name]], name


# LATCH-UP, LU.b

@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("gap, worst, far", [(15.0, 17.0, 0.0), (25.0, 27.0, 4.0)])
def test_tie_distance(tmp_path, capsys, mirror, gap, worst, far):
    shapes = nplus(0, 0, 2, 2) + tie(2 + gap, 0, 4 + gap, 2)
    figures = measure(draw(tmp_path / "lub.gds", mirrored(shapes) if mirror else shapes), capsys)
    assert figures["lub_nplus_um2"] == pytest.approx(4.0, abs=0.01)
    assert figures["lub_ties"] == 1
    assert figures["lub_worst_um"] == pytest.approx(worst, abs=0.05)
    assert figures["lub_far_um2"] == pytest.approx(far, abs=0.01)


@pytest.mark.parametrize("mirror", [False, True])
def test_part_of_an_area_beyond_range(tmp_path, capsys, mirror):
    # N+ from x = 0 to 10 against a tie edge at x = 25, so the strip below x = 5 is out of range
    shapes = nplus(0, 0, 10, 2) + tie(25, 0, 27, 2)
    figures = measure(draw(tmp_path / "lub.gds", mirrored(shapes) if mirror else shapes), capsys)
    assert figures["lub_worst_um"] == pytest.approx(25.0, abs=0.05)
    assert figures["lub_far_um2"] == pytest.approx(10.0, abs=0.05)


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("near_first", [True, False])
@pytest.mark.parametrize("far_gap, worst, far", [(16.0, 18.0, 0.0), (24.0, 26.0, 4.0)])
def test_worst_of_two_areas(tmp_path, capsys, near_first, mirror, far_gap, worst, far):
    near = nplus(-12, 0, -10, 2)
    distant = nplus(2 + far_gap, 0, 4 + far_gap, 2)
    shapes = (near + distant if near_first else distant + near) + tie(0, 0, 2, 2)
    if mirror:
        shapes = mirrored(shapes)
    figures = measure(draw(tmp_path / "lub.gds", shapes), capsys)
    assert figures["lub_nplus_um2"] == pytest.approx(8.0, abs=0.01)
    assert figures["lub_worst_um"] == pytest.approx(worst, abs=0.05)
    assert figures["lub_far_um2"] == pytest.approx(far, abs=0.01)


@pytest.mark.parametrize("half, worst, far", [(15.0, 15.0, 0.0), (25.0, 25.0, 4.0)])
def test_guard_ring(tmp_path, capsys, half, worst, far):
    outer = half + 2
    ring = (tie(-outer, -outer, outer, -half) + tie(-outer, half, outer, outer)
            + tie(-outer, -half, -half, half) + tie(half, -half, outer, half))
    figures = measure(draw(tmp_path / "lub.gds", nplus(-1, -1, 1, 1) + ring), capsys)
    assert figures["lub_ties"] == 1
    assert figures["lub_worst_um"] == pytest.approx(worst, abs=0.05)
    assert figures["lub_far_um2"] == pytest.approx(far, abs=0.01)


def test_nplus_in_nwell_is_exempt(tmp_path, capsys):
    shapes = nplus(0, 0, 2, 2) + tie(12, 0, 14, 2) + nplus(40, 0, 42, 2) + [("nwell", (38, -2, 44, 4))]
    figures = measure(draw(tmp_path / "lub.gds", shapes), capsys)
    assert figures["lub_nplus_um2"] == pytest.approx(4.0, abs=0.01)
    assert figures["lub_worst_um"] == pytest.approx(12.0, abs=0.05)
    assert figures["lub_far_um2"] == 0


def test_pplus_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = nplus(0, 0, 2, 2) + tie(12, 0, 14, 2) + [("nwell", (10, -2, 16, 4))]
    figures = measure(draw(tmp_path / "lub.gds", shapes), capsys)
    assert figures["lub_ties"] == 0
    assert figures["lub_worst_um"] == float("inf")
    assert figures["lub_far_um2"] == pytest.approx(4.0, abs=0.01)


def test_nsd_block_is_no_nplus(tmp_path, capsys):
    shapes = nplus(0, 0, 2, 2) + tie(12, 0, 14, 2) + nplus(40, 0, 42, 2) + [("nsd_block", (39, -1, 43, 3))]
    figures = measure(draw(tmp_path / "lub.gds", shapes), capsys)
    assert figures["lub_nplus_um2"] == pytest.approx(4.0, abs=0.01)
    assert figures["lub_worst_um"] == pytest.approx(12.0, abs=0.05)


def test_pwell_block_has_no_pwell(tmp_path, capsys):
    shapes = nplus(0, 0, 2, 2) + tie(12, 0, 14, 2) + nplus(40, 0, 42, 2) + [("pwell_block", (38, -2, 44, 4))]
    figures = measure(draw(tmp_path / "lub.gds", shapes), capsys)
    assert figures["lub_nplus_um2"] == pytest.approx(4.0, abs=0.01)
    assert figures["lub_worst_um"] == pytest.approx(12.0, abs=0.05)

    shapes = nplus(0, 0, 2, 2) + tie(12, 0, 14, 2) + [("pwell_block", (10, -2, 16, 4))]
    figures = measure(draw(tmp_path / "tie.gds", shapes), capsys)
    assert figures["lub_ties"] == 0
    assert figures["lub_worst_um"] == float("inf")


def test_nplus_without_any_tie_fails(tmp_path, capsys):
    figures = measure(draw(tmp_path / "lub.gds", nplus(0, 0, 3, 2)), capsys)
    assert figures["lub_ties"] == 0
    assert figures["lub_worst_um"] == float("inf")
    assert figures["lub_far_um2"] == pytest.approx(6.0, abs=0.01)


def test_no_nplus_at_all(tmp_path, capsys):
    figures = measure(draw(tmp_path / "lub.gds", tie(0, 0, 2, 2) + [("metal1", (0, 0, 2, 2))]), capsys)
    assert figures["lub_nplus_um2"] == 0
    assert figures["lub_worst_um"] == 0
    assert figures["lub_far_um2"] == 0


# WIDE-METAL SPACING

@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("metal", LOWER_METALS)
def test_wide_line_space(tmp_path, capsys, metal, mirror):
    width, space = SPACING[metal]
    wide, neighbour = width + 0.1, width - 0.09

    figures = measure(draw(tmp_path / "fail.gds", line_pair(metal, wide, neighbour, space - 0.01, 5.0,
                                                            mirror=mirror)), capsys)
    assert_wide(figures, {metal: 1})

    figures = measure(draw(tmp_path / "pass.gds", line_pair(metal, wide, neighbour, space + 0.01, 5.0,
                                                            mirror=mirror)), capsys)
    assert_wide(figures, {})


@pytest.mark.parametrize("metal", LOWER_METALS)
def test_narrow_line_same_neighbour(tmp_path, capsys, metal):
    width, space = SPACING[metal]
    shapes = line_pair(metal, width - 0.09, width - 0.09, space - 0.01, 5.0)
    assert_wide(measure(draw(tmp_path / "narrow.gds", shapes), capsys), {})


@pytest.mark.parametrize("metal", LOWER_METALS)
def test_width_at_the_limit(tmp_path, capsys, metal):
    width, space = SPACING[metal]
    shapes = line_pair(metal, width, width - 0.09, space - 0.01, 5.0)
    assert_wide(measure(draw(tmp_path / "limit.gds", shapes), capsys), {})


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("metal", LOWER_METALS)
@pytest.mark.parametrize("run, count", [(0.8, 0), (1.0, 0), (1.1, 1)])
def test_parallel_run(tmp_path, capsys, metal, run, count, mirror):
    width, space = SPACING[metal]
    shapes = line_pair(metal, width + 0.1, width - 0.09, space - 0.01, 5.0, neighbour_run=run, mirror=mirror)
    assert_wide(measure(draw(tmp_path / "run.gds", shapes), capsys), {metal: count})


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("metal", LOWER_METALS)
def test_two_wide_lines_count_once(tmp_path, capsys, metal, mirror):
    width, space = SPACING[metal]
    shapes = line_pair(metal, width + 0.1, width + 0.5, space - 0.01, 5.0, mirror=mirror)
    assert_wide(measure(draw(tmp_path / "twowide.gds", shapes), capsys), {metal: 1})


@pytest.mark.parametrize("metal", LOWER_METALS)
def test_neighbours_on_both_sides_count_twice(tmp_path, capsys, metal):
    width, space = SPACING[metal]
    wide, neighbour, gap = width + 0.1, width - 0.09, space - 0.01
    shapes = line_pair(metal, wide, neighbour, gap, 5.0) + [(metal, (-gap - neighbour, 0, -gap, 5.0))]
    assert_wide(measure(draw(tmp_path / "both.gds", shapes), capsys), {metal: 2})


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("metal", LOWER_METALS)
@pytest.mark.parametrize("run, space, count", [(20.0, 0.4, 1), (20.0, 0.7, 0), (8.0, 0.4, 0)])
def test_very_wide_line_space(tmp_path, capsys, metal, run, space, count, mirror):
    shapes = line_pair(metal, 12.0, 12.0, space, run, mirror=mirror)
    assert_wide(measure(draw(tmp_path / "ten.gds", shapes), capsys), {metal: count})


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("wide, space, run, count", [
    (6.0, 4.0, 60.0, 1),
    (6.0, 4.0, 40.0, 0),
    (6.0, 5.05, 60.0, 0),
    (4.5, 4.0, 60.0, 0),
])
def test_topmetal2_space(tmp_path, capsys, wide, space, run, count, mirror):
    shapes = line_pair("topmetal2", wide, 3.0, space, run, mirror=mirror)
    assert_wide(measure(draw(tmp_path / "tm2.gds", shapes), capsys), {"topmetal2": count})


def test_levels_are_separate(tmp_path, capsys):
    shapes = line_pair("metal2", 0.5, 0.3, 0.23, 5.0) + line_pair("metal3", 0.5, 0.3, 0.3, 5.0)
    shapes += [("metal1", (0.53, 0, 0.83, 5.0))]
    assert_wide(measure(draw(tmp_path / "levels.gds", shapes), capsys), {"metal2": 1})


def test_hierarchy_is_flattened(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cuedrive_core")
    child = layout.create_cell("pair")
    for layer, box in line_pair("metal1", 0.4, 0.2, 0.21, 5.0) + nplus(0, 10, 2, 12):
        child.shapes(layout.layer(*KIT[layer])).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.R0, db.DVector(0, 0))))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(30, 0))))
    layout.write(str(tmp_path / "hier.gds"))

    figures = measure(tmp_path / "hier.gds", capsys)
    assert_wide(figures, {"metal1": 2})
    assert figures["lub_nplus_um2"] == pytest.approx(8.0, abs=0.01)
    assert figures["lub_worst_um"] == float("inf")


# COMMAND LINE

def test_script_prints_figures(tmp_path):
    shapes = nplus(0, 0, 2, 2) + tie(17, 0, 19, 2) + line_pair("metal4", 0.5, 0.3, 0.2, 5.0)
    path = draw(tmp_path / "core.gds", shapes)
    result = run_script(path, "--top", "cuedrive_core")
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["lub_worst_um"] == pytest.approx(17.0, abs=0.05)
    assert_wide(figures, {"metal4": 1})


def test_missing_file(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


@pytest.mark.parametrize("content", [
    b"this is not a layout\n" * 20,
    b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4,
])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = run_script(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "GDS" in result.stderr


def test_truncated_file(tmp_path):
    path = draw(tmp_path / "whole.gds", line_pair("metal1", 0.4, 0.2, 0.21, 5.0))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    result = run_script(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "GDS" in result.stderr


def test_missing_top_cell(tmp_path):
    path = draw(tmp_path / "core.gds", nplus(0, 0, 2, 2))
    result = run_script(path, "--top", "no_such_cell")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no_such_cell" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    layout.write(str(tmp_path / "two.gds"))
    result = run_script(tmp_path / "two.gds")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "--top" in result.stderr


@pytest.mark.parametrize("subckt, passes", [("cuedrive_core", True), ("cuedrive_bias", False)])
def test_netlist_must_define_the_top_cell(tmp_path, subckt, passes):
    path = draw(tmp_path / "core.gds", nplus(0, 0, 2, 2) + tie(10, 0, 12, 2))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n.subckt {subckt} a b\nR1 a b 1k\n.ends {subckt}\n")
    result = run_script(path, "--netlist", netlist)
    assert (result.returncode == 0) == passes, result.stderr
    assert (result.stdout != "") == passes
    if not passes:
        assert "cuedrive_core" in result.stderr


def test_missing_netlist(tmp_path):
    path = draw(tmp_path / "core.gds", nplus(0, 0, 2, 2))
    result = run_script(path, "--netlist", tmp_path / "none.spice")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "none.spice" in result.stderr
