import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "couplings.py"
CASES = ROOT / "tests" / "cases" / "couplings"
sys.path.insert(0, str(SCRIPT.parent))

import couplings  # noqa: E402


def table(capsys, *arguments):
    assert couplings.main([str(argument) for argument in arguments]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]
    return lines[:2], rows


def node_rows(rows, node):
    return [row[1:] for row in rows if row[0] == node]


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


# ONE NETLIST

def test_header(capsys):
    header, _ = table(capsys, CASES / "parallel.spice")
    assert header == ["| Node | Other net | fF |", "|---|---|---|"]


def test_every_sensitive_node_in_order(capsys):
    _, rows = table(capsys, CASES / "parallel.spice")
    nodes = list(dict.fromkeys(row[0] for row in rows))
    assert nodes == ["rt", "v1", "g10", "out", "vbo", "csv", "csg", "s8"]


def test_parallel_capacitors_add_in_either_order(capsys):
    _, rows = table(capsys, CASES / "parallel.spice")
    assert node_rows(rows, "rt") == [["ground (vss)", "1.500"], ["phshare", "0.500"], ["v1", "0.400"]]
    assert node_rows(rows, "v1") == [["ground (vss)", "10.000"], ["g10", "4.000"], ["rt", "0.400"]]


def test_coupling_between_sensitive_nodes_counts_under_each(capsys):
    _, rows = table(capsys, CASES / "parallel.spice")
    assert ["g10", "4.000"] in node_rows(rows, "v1")
    assert ["v1", "4.000"] in node_rows(rows, "g10")
    assert ["csg", "2.000"] in node_rows(rows, "csv")
    assert ["csv", "2.000"] in node_rows(rows, "csg")


def test_largest_first_and_magic_names_kept(capsys):
    _, rows = table(capsys, CASES / "parallel.spice")
    assert node_rows(rows, "out") == [["ground (vss)", "8.000"], ["g10", "2.500"], ["s8", "1.500"],
                                      ["vdd", "0.100"]]
    assert node_rows(rows, "vbo") == [["ground (vss)", "7.000"], ["net_77_04_111_45", "0.300"]]


@pytest.mark.parametrize("top, expected", [
    (1, [["ground (vss)", "8.000"], ["g10", "2.500"]]),
    (2, [["ground (vss)", "8.000"], ["g10", "2.500"], ["s8", "1.500"]]),
])
def test_top(capsys, top, expected):
    _, rows = table(capsys, CASES / "parallel.spice", "--top", top)
    assert node_rows(rows, "out") == expected


def test_top_must_be_positive():
    result = run(CASES / "parallel.spice", "--top", "0")
    assert result.returncode == 2


# BEFORE AND AFTER

def test_before_after_union(capsys):
    header, rows = table(capsys, "--before", CASES / "parallel.spice", CASES / "after.spice",
                         "--top", "1")
    assert header[0] == "| Node | Other net | Before (fF) | After (fF) |"
    assert node_rows(rows, "rt") == [["ground (vss)", "1.500", "1.200"], ["phshare", "0.500", "-"],
                                     ["gpp", "-", "0.200"]]
    assert node_rows(rows, "v1") == [["ground (vss)", "10.000", "10.000"], ["g10", "4.000", "4.000"]]


def test_before_after_shows_both_values_of_a_kept_pair(capsys):
    _, rows = table(capsys, "--before", CASES / "parallel.spice", CASES / "after.spice")
    assert ["v1", "0.400", "0.100"] in node_rows(rows, "rt")
    assert ["vdd", "0.100", "-"] in node_rows(rows, "out")


def test_netlist_and_before_exclude_each_other():
    result = run(CASES / "parallel.spice", "--before", CASES / "parallel.spice",
                 CASES / "after.spice")
    assert result.returncode == 2


# ERRORS

@pytest.mark.parametrize("arguments, message", [
    (["garbled.spice"], "garbled.spice:8: unreadable capacitor line: C5 rt v1 0.4 f"),
    (["garbled_value.spice"], "garbled_value.spice:8: unreadable capacitor line: C5 rt v1 fF"),
    (["split.spice"], "split.spice:8: unreadable capacitor line: C5 rt v1"),
    (["stray_value.spice"], "stray_value.spice:9: unreadable line: 0.4f"),
    (["missing.spice"], "cannot read"),
    (["no_capacitors.spice"], "no_capacitors.spice: no capacitor lines"),
    (["no_rt.spice"], "no_rt.spice: node rt is not in the netlist"),
    (["rt_uncoupled.spice"], "rt_uncoupled.spice: node rt has no extracted capacitance"),
    (["--before", "parallel.spice", "no_rt.spice"], "no_rt.spice: node rt is not in the netlist"),
    (["--before", "missing.spice", "after.spice"], "cannot read"),
])
def test_error(arguments, message):
    result = run(*[argument if argument.startswith("--") else CASES / argument
                   for argument in arguments])
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("couplings: ")
    assert message in lines[0]

