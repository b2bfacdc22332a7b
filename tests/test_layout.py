import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import gdstk  # noqa: E402
import cuedrive_core as core  # noqa: E402

NETLIST = ROOT / "circuits" / "cuedrive_core.spice"
MODELS = {"sg13_hv_pmos": "p", "sg13_hv_nmos": "n"}


# SCHEMATIC

def length(text):
    match = re.fullmatch(r"([\d.]+)u", text)
    if not match:
        raise ValueError(f"no length in um: {text}")
    return float(match[1])


def schematic(path):
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        name = words[0][1:].upper()
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        devices[name] = (model, nodes, params)
    if not devices:
        raise ValueError(f"no devices in {path}")
    return devices


# DRAWN

def bulk(row, device):
    if device.kind == "n":
        return "vss"
    return device.s if device.tap else row.tie


def drawn():
    devices = {}
    for row in core.ROWS:
        for device in row.devices:
            if device.name == "dummy":
                continue
            model = "sg13_hv_pmos" if device.kind == "p" else "sg13_hv_nmos"
            nets = [device.d, device.g, device.s, bulk(row, device)]
            if device.name in devices:
                _, old_nets, old = devices[device.name]
                assert old_nets == nets and old["l"] == device.l, device.name
                old["w"] += device.w
                old["ng"] += device.ng
            else:
                devices[device.name] = (model, nets, {"w": device.w, "l": device.l, "ng": device.ng})
    for name, top, bottom, side, _ in core.CAPACITORS:
        devices[name] = ("cap_cmim", [top, bottom], {"w": side, "l": side})
    for name, net in core.RESISTORS:
        if net:
            devices[name] = ("rppd", [net, "vss", "vss"],
                             {"w": core.RESISTOR_WIDTH, "l": core.RESISTOR_LENGTH})
    for name, driven, gate, _ in core.GATE_RESISTORS:
        size = {"w": core.GATE_RESISTOR_WIDTH, "l": core.GATE_RESISTOR_LENGTH}
        devices[name + "1"] = ("rhigh", [driven, name.lower(), "vss"], dict(size))
        devices[name + "2"] = ("rhigh", [name.lower(), gate, "vss"], dict(size))
    return devices


def differences(schematic_devices, drawn_devices):
    found = []
    for name in sorted(set(schematic_devices) | set(drawn_devices)):
        if name not in drawn_devices:
            found.append(f"{name} is not drawn")
            continue
        if name not in schematic_devices:
            found.append(f"{name} is drawn but not in the schematic")
            continue
        model, nodes, params = schematic_devices[name]
        drawn_model, drawn_nodes, drawn_params = drawn_devices[name]
        # A MOS may be drawn with drain and source swapped
        swapped = drawn_nodes[2::-1] + drawn_nodes[3:] if model in MODELS else drawn_nodes
        if model != drawn_model or nodes not in (drawn_nodes, swapped):
            found.append(f"{name}: {model} {nodes} against {drawn_model} {drawn_nodes}")
        for key in ("w", "l"):
            if abs(length(params[key]) - drawn_params[key]) > 1e-6:
                found.append(f"{name}: {key} {params[key]} against {drawn_params[key]}")
        if model in MODELS and int(params.get("ng", 1)) != drawn_params["ng"]:
            found.append(f"{name}: ng {params.get('ng', 1)} against {drawn_params['ng']}")
    return found


# TESTS

def test_every_device_is_drawn_as_in_the_schematic():
    assert differences(schematic(NETLIST), drawn()) == []


def test_a_changed_size_net_or_device_is_reported():
    devices = schematic(NETLIST)
    model, nodes, params = devices["M6"]
    devices["M6"] = (model, ["x3"] + nodes[1:], dict(params, w="9u"))
    devices["MNEW"] = ("sg13_hv_nmos", ["a", "b", "c", "vss"], {"w": "1u", "l": "1u"})
    del devices["CB"]
    found = differences(devices, drawn())
    assert any(line.startswith("M6: sg13_hv_nmos ['x3'") for line in found)
    assert "M6: w 9u against 8" in found
    assert "MNEW is not drawn" in found
    assert "CB is drawn but not in the schematic" in found


def test_an_empty_or_garbled_netlist_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt x a b\n.ends\n")
    with pytest.raises(ValueError):
        schematic(empty)
    with pytest.raises(ValueError):
        length("8")


def test_touching_wires_of_two_nets_are_found():
    drawing = core.Drawing(gdstk.Library(), {})
    drawing.rect(core.METAL3, 0, 0, 1, 0.2, "a")
    drawing.rect(core.METAL3, 0, 0.3, 1, 0.5, "b")  # 0.1 um apart
    drawing.rect(core.METAL3, 0, 0.9, 1, 1.1, "c")  # 0.4 um from b
    drawing.rect(core.METAL2, 0, 0.3, 1, 0.5, "a")  # other layer
    drawing.rect(core.METAL3, 0, -0.25, 1, -0.05, "a")  # same net
    errors = drawing.check_shorts()
    assert len(errors) == 1
    assert errors[0].startswith("a and b on (30, 0)")


def test_every_port_is_labelled():
    line = next(line for line in NETLIST.read_text().splitlines() if line.lower().startswith(".subckt"))
    assert core.PORTS == line.split()[2:]
