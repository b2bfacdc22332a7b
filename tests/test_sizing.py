import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import size_core  # noqa: E402
from gmid import Tables  # noqa: E402

CONFIG = ROOT / "design" / "sizing.toml"
EXAMPLE = ROOT / "tests" / "cases" / "core_sizes_example.spice"


def test_butterworth_sizing_gives_eq6_margin():
    gm1, ceq, cp1, cload, r2 = 50e-6, 1.77e-12, 0.2e-12, 100e-12, 20e3
    gmc = 3 * gm1
    gml = 9 * cp1 * cload * gm1 / (8 * ceq ** 2)
    cc = ceq * (gmc * r2 + 1) / (gmc * r2)
    go1, gol = gm1 / 1e4, gml / 1e3
    frequencies = np.logspace(0, 10, 4001)
    s = 2j * np.pi * frequencies
    numerator = 1 + s * r2 * cc / (gmc * r2 + 1)
    dominant = 1 + s * gml * cc * gmc * r2 / (go1 * gol * (gmc * r2 + 1))
    pair = (1 + s * cp1 * cload * (gmc * r2 + 1) / (gml * cc * gmc * r2)
            + s ** 2 * cp1 * cload / (gmc * gml))
    dc = gm1 * gml / (go1 * gol)
    loop = dc * numerator / (dominant * pair)
    result = size_core.margins(frequencies, loop, complex(dc), "ideal")
    assert result["pm_deg"] == pytest.approx(58.2, abs=1.0)
    assert result["ugf_hz"] == pytest.approx(0.94 * gm1 / ceq / (2 * np.pi), rel=0.03)


def test_netlist_reader_rejects_a_missing_device(tmp_path):
    config = size_core.load_config(CONFIG)
    lines = [line for line in EXAMPLE.read_text().splitlines() if not line.startswith("XM9 ")]
    netlist = tmp_path / "core.spice"
    netlist.write_text("\n".join(lines) + "\n")
    with pytest.raises(size_core.SizingError, match="XM9"):
        size_core.read_netlist(netlist, config)


def test_netlist_reader_rejects_an_unparsable_size(tmp_path):
    config = size_core.load_config(CONFIG)
    text = EXAMPLE.read_text().replace("XM10 out g10 vss vss sg13_hv_nmos w=8.6u",
                                       "XM10 out g10 vss vss sg13_hv_nmos w={wout}")
    netlist = tmp_path / "core.spice"
    netlist.write_text(text)
    with pytest.raises(size_core.SizingError, match="cannot parse"):
        size_core.read_netlist(netlist, config)


def test_netlist_reader_sums_copies_and_capacitors():
    design = size_core.read_netlist(EXAMPLE, size_core.load_config(CONFIG))
    assert design.devices["M1"].width == pytest.approx(62e-6)
    assert design.devices["M4C"].length == pytest.approx(1.0)
    assert len(design.cc_parts) == 3
    assert design.pair_bulk_at_source


def with_lines(tmp_path, *extra):
    text = EXAMPLE.read_text().replace(".ends", "\n".join(extra) + "\n.ends")
    netlist = tmp_path / "core.spice"
    netlist.write_text(text)
    return netlist


def test_netlist_reader_places_devices_on_v1(tmp_path):
    netlist = with_lines(tmp_path, "XCP1 vdd v1 cap_cmim w=13u l=13u",
                         "XMCU r1 r1 v1 v1 sg13_hv_pmos w=10u l=0.5u ng=2",
                         "XMCL v1 v1 r1 r1 sg13_hv_pmos w=10u l=0.5u ng=2",
                         "XMCN r1 vbo vss vss sg13_hv_nmos w=4u l=0.5u")
    design = size_core.read_netlist(netlist, size_core.load_config(CONFIG))
    assert design.v1_cap_parts == [("XCP1", pytest.approx(13.0), pytest.approx(13.0))]
    assert [mos.name for mos in design.clamps] == ["XMCU", "XMCL"]
    assert design.unmodelled == ["XMCN"]
    assert not design.estimates


def test_netlist_reader_leaves_out_a_refresh_switch(tmp_path):
    netlist = with_lines(tmp_path, "XCS csg csv cap_cmim w=14u l=14u",
                         "XSV1 v1 gsp csv vdd sg13_hv_pmos w=0.3u l=0.55u")
    design = size_core.read_netlist(netlist, size_core.load_config(CONFIG))
    assert "XSV1" in design.unmodelled
    assert design.clamps == []


@pytest.mark.parametrize("line, message", [
    ("XMX v1 vbo vss vss sg13_hv_nmos w=4u l=0.5u", "diode"),
    ("XMX v1 gsp csv vdd sg13_hv_pmos w=0.3u l=0.55u", "diode"),
    ("XCX v1 out cap_cmim w=10u l=10u", "not modelled"),
    ("C1 v1 vss 100f", "kit subcircuit"),
])
def test_netlist_reader_rejects_what_it_cannot_model(tmp_path, line, message):
    with pytest.raises(size_core.SizingError, match=message):
        size_core.read_netlist(with_lines(tmp_path, line), size_core.load_config(CONFIG))


def synthetic_tables():
    gm_id = np.array([5.0, 10.0, 15.0, 20.0])
    lengths = np.array([1.0, 4.0])
    arrays = {"gm_id": gm_id, "lengths/nmos": lengths}
    for name in ["id_w", "gm_gds", "ft", "cgg_w", "cgs_w", "cgd_w", "cdd_w", "csb_w", "gmb_gm",
                 "vgs", "vth", "vdsat", "sid_w", "sfl_w", "gamma"]:
        arrays[f"nmos/tt/{name}"] = np.vstack([gm_id * 2.0, gm_id * 4.0])
    arrays["nmos/tt/id_w"] = np.vstack([100.0 / gm_id ** 2, 25.0 / gm_id ** 2])
    return Tables(arrays)


def test_table_lookup_interpolates_a_known_point():
    tables = synthetic_tables()
    point = tables.at_gmid("nmos", "tt", 1.0, 12.5)
    assert point["ft"] == pytest.approx(25.0)
    # halfway in log L between the two rows
    point = tables.at_gmid("nmos", "tt", 2.0, 10.0)
    assert point["ft"] == pytest.approx(30.0)
    back = tables.at_density("nmos", "tt", 1.0, 100.0 / 15.0 ** 2)
    assert back["gm_id"] == pytest.approx(15.0)
    with pytest.raises(Exception, match="outside"):
        tables.at_gmid("nmos", "tt", 1.0, 25.0)


def test_rppd_resistance_matches_kit_formula():
    # 1 um by 76 um at 260 ohm per square, the kit gave 19.596 kOhm in ngspice at 27 C
    assert size_core.rppd_resistance(1.0, 76.0, 0, 260.0, 27.0) == pytest.approx(19596, rel=1e-3)
    assert math.isclose(size_core.rppd_length(19596, 1.0), 76.0, rel_tol=1e-3)
