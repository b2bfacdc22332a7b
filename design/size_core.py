#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Tables, TableLookupError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
TWO_PI = 2 * math.pi

CORNERS = {
    "tt": {"temp": 27.0, "passives": "typ"},
    "ss_cold": {"temp": -40.0, "passives": "wcs"},
    "ss_hot": {"temp": 125.0, "passives": "wcs"},
    "ff_cold": {"temp": -40.0, "passives": "bcs"},
    "ff_hot": {"temp": 125.0, "passives": "bcs"},
}
RPPD_SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
CMIM_AREA = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}  # F per um2
CMIM_PERIMETER = 40e-18  # F per um
LOADS = [75e-12, 100e-12, 125e-12]
AVT = {"nmos": 7e-3, "pmos": 4.5e-3}  # threshold mismatch, V um
GAINS = [1, 2, 4, 8]

# device roles: name, kit device, drain, gate, source, bulk
TOPOLOGY = [
    ("M0", "pmos", "t", "gnd", "gnd", "gnd"),
    ("M1", "pmos", "fa", "g1", "t", "t"),
    ("M2", "pmos", "fb", "gnd", "t", "t"),
    ("M7", "nmos", "fa", "gnd", "s7", "gnd"),
    ("M8", "nmos", "fb", "gnd", "s8", "gnd"),
    ("M5", "nmos", "m", "gnd", "fa", "gnd"),
    ("M6", "nmos", "v1", "gnd", "fb", "gnd"),
    ("M3", "pmos", "d3", "m", "gnd", "gnd"),
    ("M4", "pmos", "d4", "m", "gnd", "gnd"),
    ("M3C", "pmos", "m", "gnd", "d3", "gnd"),
    ("M4C", "pmos", "v1", "gnd", "d4", "gnd"),
    ("M9", "pmos", "out", "v1", "gnd", "gnd"),
    ("M10", "nmos", "out", "g10", "gnd", "gnd"),
]
NODES = ["g1", "t", "fa", "fb", "s7", "s8", "m", "d3", "d4", "v1", "g10", "out", "far", "sampled", "ret"]
NOISE_GROUPS = {
    "pair": ["M1", "M2"], "sinks": ["M7", "M8"], "R1/R2": ["R1", "R2"], "mirror": ["M3", "M4"],
    "cascodes": ["M3C", "M4C", "M5", "M6"], "tail": ["M0"], "output": ["M9", "M10"], "TG": ["TG"],
}


class SizingError(Exception):
    pass


# PASSIVES

def rppd_resistance(w_um, l_um, b, sheet, temp):
    weff = w_um + 0.006
    leff = (b + 1) * l_um + (2 / 1.85 * weff + 0.18) * b
    delta = temp - 27.0
    body = sheet * leff / (weff + 0.006) * (1 + 170e-6 * delta + 0.4e-6 * delta ** 2)
    contacts = 2 * 35.0 / w_um * (1 - 950e-6 * delta)
    return body + contacts


def rppd_length(resistance, w_um):
    weff = w_um + 0.006
    return (resistance - 2 * 35.0 / w_um) * (weff + 0.006) / RPPD_SHEET["typ"]


def cmim_capacitance(w_um, l_um, corner_passives, temp):
    area = CMIM_AREA[corner_passives] * w_um * l_um * (1 + 3.6e-6 * (temp - 27.0))
    return area + CMIM_PERIMETER * 2 * (w_um + l_um)


def cmim_square(capacitance):
    a, b, c = CMIM_AREA["typ"], 4 * CMIM_PERIMETER, -capacitance
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


@dataclass
class Mos:
    name: str
    kind: str
    width: float      # m
    length: float     # um
    current: float    # A


@dataclass
class Design:
    devices: dict
    r_geometry: tuple          # w um, l um, b
    cc_parts: list             # (w um, l um) of each Cc unit
    cb_parts: list
    source: str
    notes: list = field(default_factory=list)
    pair_bulk_at_source: bool = True
    v1_cap_parts: list = field(default_factory=list)   # (name, w um, l um) from V1 to a supply
    clamps: list = field(default_factory=list)         # Mos, diodes off at rest with one end on V1
    unmodelled: list = field(default_factory=list)
    estimates: bool = True     # wire and bottom-plate estimates of [parasitics] and [passives]


# CONFIGURATION

def load_config(path):
    path = Path(path)
    if not path.exists():
        raise SizingError(f"configuration {path} not found")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"configuration {path}: {error}") from None
    needed = {
        "target": ["gbw_hz", "cload_f", "gm1_min_s", "gmc_ratio", "pm_deg", "worst_corners", "worst_cload_f",
                   "gml_step", "iq_max_a"],
        "currents": ["tail_a", "sink_a", "output_a"],
        "devices": ["m0", "m1", "m7", "m5", "m3", "m3c", "m9", "m10"],
        "passives": ["r_drop_v", "rppd_w_um", "cb_f", "cmim_bottom_fraction",
                     "pseudo_resistance_ohm"],
        "parasitics": ["clamp_f", "wire_v1_f", "wire_fold_f", "wire_mirror_f", "wire_out_f",
                       "tg_ron_ohm", "tg_cap_f", "ladder_unit_ohm"],
        "noise": ["f_low_hz", "f_high_hz", "signal_vpp"],
        "load": ["pad_f", "trace_ohm", "switch_ohm", "sample_f"],
        "operating_point": ["tail_a", "sink_a", "output_a"],
    }
    for section, keys in needed.items():
        if section not in config:
            raise SizingError(f"configuration {path} lacks section [{section}]")
        for key in keys:
            if key not in config[section]:
                raise SizingError(f"configuration {path} lacks {section}.{key}")
    for name, entry in config["devices"].items():
        if "l" not in entry:
            raise SizingError(f"configuration {path}: devices.{name} has no l")
        needs_gmid = name not in ("m1", "m7")
        if needs_gmid and "gm_id" not in entry:
            raise SizingError(f"configuration {path}: devices.{name} has no gm_id")
    worst = config["target"]["worst_corners"]
    if not isinstance(worst, list) or not worst or any(name not in CORNERS for name in worst):
        raise SizingError(f"configuration {path}: worst_corners must list known corners")
    for section in ("currents", "operating_point"):
        if config[section]["sink_a"] <= config[section]["tail_a"] / 2:
            raise SizingError(f"configuration {path}: each sink in [{section}] must carry more than "
                              "half the tail")
    load = config["load"]
    if min(LOADS) <= load["pad_f"] + load["sample_f"]:
        raise SizingError(f"configuration {path}: the load's pad and sampling capacitors exceed "
                          f"the smallest load {min(LOADS) * 1e12:.0f} pF")
    return config


def branch_current(currents):
    return currents["sink_a"] - currents["tail_a"] / 2


def currents_of(currents, iq):
    tail = currents["tail_a"]
    branch = branch_current(currents)
    sink = currents["sink_a"]
    return {"M0": tail, "M1": tail / 2, "M2": tail / 2, "M7": sink, "M8": sink,
            "M5": branch, "M6": branch, "M3": branch, "M4": branch, "M3C": branch,
            "M4C": branch, "M9": iq, "M10": iq}


# SMALL-SIGNAL EVALUATION

def device_point(tables, mos, corner):
    try:
        return tables.at_density(mos.kind, corner, mos.length, mos.current / mos.width)
    except TableLookupError as error:
        raise SizingError(f"{mos.name}: {error}") from None


class Circuit:
    def __init__(self):
        self.index = {name: i for i, name in enumerate(NODES)}
        n = len(NODES)
        self.g = np.zeros((n, n))
        self.c = np.zeros((n, n))
        self.noise = []   # (name, node a, node b, thermal A2/Hz, flicker A2 at 1 Hz)

    def _stamp(self, matrix, a, b, value):
        ia = self.index.get(a)
        ib = self.index.get(b)
        if ia is not None:
            matrix[ia, ia] += value
        if ib is not None:
            matrix[ib, ib] += value
        if ia is not None and ib is not None:
            matrix[ia, ib] -= value
            matrix[ib, ia] -= value

    def conductance(self, a, b, value):
        self._stamp(self.g, a, b, value)

    def capacitor(self, a, b, value):
        self._stamp(self.c, a, b, value)

    def transconductance(self, out_p, out_n, ctrl_p, ctrl_n, value):
        """Current value * (v(ctrl_p) - v(ctrl_n)) flowing from out_p through the source to out_n."""
        for out, sign_out in ((out_p, 1.0), (out_n, -1.0)):
            io = self.index.get(out)
            if io is None:
                continue
            for ctrl, sign_ctrl in ((ctrl_p, 1.0), (ctrl_n, -1.0)):
                ic = self.index.get(ctrl)
                if ic is not None:
                    self.g[io, ic] += sign_out * sign_ctrl * value

    def mos(self, d, g, s, b, point, width, name):
        gm = point["gm_id"] * point["id_w"] * width
        self.transconductance(d, s, g, s, gm)
        self.transconductance(d, s, b, s, gm * point["gmb_gm"])
        self.conductance(d, s, gm / point["gm_gds"])
        self.capacitor(g, s, point["cgs_w"] * width)
        self.capacitor(g, d, point["cgd_w"] * width)
        self.capacitor(g, b, max(point["cgg_w"] - point["cgs_w"] - point["cgd_w"], 0.0) * width)
        self.capacitor(d, b, max(point["cdd_w"] - point["cgd_w"], 0.0) * width)
        self.capacitor(s, b, point["csb_w"] * width)
        self.noise.append((name, d, s, point["sid_w"] * width, point["sfl_w"] * width))


@dataclass
class Corner:
    name: str
    temp: float
    points: dict
    r1: float
    r2: float
    cc: float
    cb: float
    circuit: Circuit
    values: dict


def clamp_capacitance(tables, mos, corner):
    """Capacitance of a diode that is off at rest between V1 and a node held near V1's level.

    Gate and drain are tied and the bulk sits on the source, so V1 sees the whole gate but for
    the gate-drain overlap and one drain junction at zero bias. The tables hold the source
    junction at zero bias, and we use it for the drain of the same geometry.
    """
    try:
        gmid = tables.max_gmid(mos.kind, corner, mos.length)
        point = tables.at_gmid(mos.kind, corner, mos.length, gmid)
    except TableLookupError as error:
        raise SizingError(f"{mos.name}: {error}") from None
    return (point["cgg_w"] - point["cgd_w"] + point["csb_w"]) * mos.width


def v1_loads(tables, design, config, corner):
    """Capacitance from V1 to AC ground besides M9, M4C, M6 and Cb, by part."""
    spec = CORNERS[corner]
    if design.estimates:
        parasitics = config["parasitics"]
        return {"clamp estimate": parasitics["clamp_f"], "wire estimate": parasitics["wire_v1_f"]}
    loads = {}
    for name, w, l in design.v1_cap_parts:
        loads[name] = cmim_capacitance(w, l, spec["passives"], spec["temp"])
    for mos in design.clamps:
        loads[mos.name] = clamp_capacitance(tables, mos, corner)
    return loads


def build_corner(tables, design, config, corner, cload, gain):
    spec = CORNERS[corner]
    temp = spec["temp"]
    passives = config["passives"]
    parasitics = config["parasitics"]
    load = config["load"]
    points = {name: device_point(tables, mos, corner) for name, mos in design.devices.items()}
    v1_extra = sum(v1_loads(tables, design, config, corner).values())
    bottom = passives["cmim_bottom_fraction"] if design.estimates else 0.0
    fold_wire = parasitics["wire_fold_f"] if design.estimates else 0.0
    mirror_wire = parasitics["wire_mirror_f"] if design.estimates else 0.0
    w_r, l_r, b_r = design.r_geometry
    resistance = rppd_resistance(w_r, l_r, b_r, RPPD_SHEET[spec["passives"]], temp)
    cc = sum(cmim_capacitance(w, l, spec["passives"], temp) for w, l in design.cc_parts)
    cb = sum(cmim_capacitance(w, l, spec["passives"], temp) for w, l in design.cb_parts)
    ladder_unit = parasitics["ladder_unit_ohm"] / RPPD_SHEET["typ"] * RPPD_SHEET[spec["passives"]]
    ladder_unit *= 1 + 170e-6 * (temp - 27.0)

    circuit = Circuit()
    for name, kind, d, g, s, b in TOPOLOGY:
        if name in ("M1", "M2") and not design.pair_bulk_at_source:
            b = "gnd"
        circuit.mos(d, g, s, b, points[name], design.devices[name].width, name)
    circuit.conductance("s7", "gnd", 1 / resistance)
    circuit.conductance("s8", "gnd", 1 / resistance)
    circuit.noise.append(("R1", "s7", "gnd", 4 * BOLTZMANN * (temp + 273.15) / resistance, 0.0))
    circuit.noise.append(("R2", "s8", "gnd", 4 * BOLTZMANN * (temp + 273.15) / resistance, 0.0))
    circuit.capacitor("out", "s8", cc)
    circuit.capacitor("s8", "gnd", cc * bottom)
    circuit.capacitor("v1", "g10", cb)
    circuit.capacitor("g10", "gnd", cb * bottom)
    circuit.conductance("g10", "gnd", 1 / passives["pseudo_resistance_ohm"])
    circuit.capacitor("v1", "gnd", v1_extra)
    circuit.capacitor("fa", "gnd", fold_wire)
    circuit.capacitor("fb", "gnd", fold_wire)
    circuit.capacitor("m", "gnd", mirror_wire)
    circuit.conductance("out", "gnd", 1 / (8 * ladder_unit))

    # load: pad and near half at out, far half behind the trace, sampling capacitor behind its switch
    spread = (cload - load["pad_f"] - load["sample_f"]) / 2
    circuit.capacitor("out", "gnd", load["pad_f"] + spread + parasitics["wire_out_f"])
    circuit.conductance("out", "far", 1 / load["trace_ohm"])
    circuit.capacitor("far", "gnd", spread)
    circuit.conductance("far", "sampled", 1 / load["switch_ohm"])
    circuit.capacitor("sampled", "gnd", load["sample_f"])

    # feedback: the selected tap's Thevenin source through the TG into M1's gate capacitance
    beta = 1.0 / gain
    tap_resistance = 8 * ladder_unit * (1 - beta) * beta
    series = tap_resistance + parasitics["tg_ron_ohm"]
    m1 = design.devices["M1"]
    c_in = points["M1"]["cgg_w"] * m1.width + parasitics["tg_cap_f"]
    circuit.transconductance("gnd", "ret", "out", "gnd", beta / series)
    circuit.conductance("ret", "gnd", 1 / series)
    circuit.capacitor("ret", "gnd", c_in)
    circuit.conductance("g1", "gnd", 1.0)

    values = summarize(design, points, resistance, cc, cb, cload, config, v1_extra, bottom)
    values["ladder_pole"] = 1 / (TWO_PI * series * c_in)
    values["beta"] = beta
    values["tg_series"] = series
    return Corner(corner, temp, points, resistance, resistance, cc, cb, circuit, values)


def gm_of(points, devices, name):
    return points[name]["gm_id"] * devices[name].current


def summarize(design, points, resistance, cc, cb, cload, config, v1_extra, bottom):
    devices = design.devices
    parasitics = config["parasitics"]
    width = {name: mos.width for name, mos in devices.items()}
    gm1 = gm_of(points, devices, "M1")
    gm8 = gm_of(points, devices, "M8")
    gmc = gm8 * (1 + points["M8"]["gmb_gm"])
    c_g10 = points["M10"]["cgg_w"] * width["M10"] + cb * bottom
    divider = cb / (cb + c_g10)
    gml = gm_of(points, devices, "M9") + gm_of(points, devices, "M10") * divider
    cp1 = (points["M9"]["cgg_w"] * width["M9"] + cb * c_g10 / (cb + c_g10)
           + points["M4C"]["cdd_w"] * width["M4C"] + points["M6"]["cdd_w"] * width["M6"]
           + v1_extra)
    c_mirror = ((points["M3"]["cgg_w"] * width["M3"] + points["M4"]["cgg_w"] * width["M4"])
                + points["M3C"]["cdd_w"] * width["M3C"] + points["M5"]["cdd_w"] * width["M5"]
                + (parasitics["wire_mirror_f"] if design.estimates else 0.0))
    gm3 = gm_of(points, devices, "M3")
    c_out = (cload + parasitics["wire_out_f"] + points["M9"]["cdd_w"] * width["M9"]
             + points["M10"]["cdd_w"] * width["M10"])
    ceq = cc * gmc * resistance / (gmc * resistance + 1)
    omega_n = math.sqrt(gmc * gml / (cp1 * c_out))
    zeta = omega_n * cp1 * c_out * (gmc * resistance + 1) / (2 * gml * cc * gmc * resistance)
    return {
        "gm1": gm1, "gmc": gmc, "gml": gml, "divider": divider, "cp1": cp1, "c_out": c_out,
        "ceq": ceq, "cc": cc, "cb": cb, "r2": resistance,
        "pair_hz": omega_n / TWO_PI, "zeta": zeta,
        "zero_hz": (gmc * resistance + 1) / (resistance * cc) / TWO_PI,
        "gbw_hz": gm1 / ceq / TWO_PI,
        "ft_hz": gml / cp1 / TWO_PI,
        "doublet_hz": gm3 / c_mirror / TWO_PI,
        "c_mirror": c_mirror,
    }


def loop_response(corner, frequencies):
    circuit = corner.circuit
    s = 1j * TWO_PI * frequencies
    y = circuit.g[None, :, :] + s[:, None, None] * circuit.c[None, :, :]
    excitation = np.zeros(len(NODES), dtype=complex)
    excitation[circuit.index["g1"]] = 1.0
    solution = np.linalg.solve(y, np.broadcast_to(excitation, (len(frequencies), len(NODES)))[..., None])[..., 0]
    loop = -solution[:, circuit.index["ret"]]
    out = solution[:, circuit.index["out"]]
    return loop, out


def stability(corner):
    frequencies = np.logspace(-2, 10, 2401)
    loop, _ = loop_response(corner, frequencies)
    dc = loop_response(corner, np.array([0.0]))[0][0]
    return margins(frequencies, loop, dc, corner.name)


def margins(frequencies, loop, dc, label):
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(dc.imag) > 1e-6 * abs(dc) or dc.real <= 0:
        raise SizingError(f"{label}: loop gain at DC is not positive real ({dc})")
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise SizingError(f"{label}: the loop gain never crosses unity in the sweep")
    k = below[0]
    x = np.log(frequencies[k - 1:k + 1])
    y = np.log(magnitude[k - 1:k + 1])
    ugf = math.exp(x[0] + (0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0]))
    pm = 180.0 + float(np.interp(math.log(ugf), x, phase[k - 1:k + 1]))
    crossing = np.nonzero(phase <= -180.0)[0]
    if len(crossing) == 0:
        gain_margin, f180 = math.inf, math.nan
    else:
        j = crossing[0]
        xp = phase[j - 1:j + 1][::-1]
        f180 = math.exp(np.interp(-180.0, xp, np.log(frequencies[j - 1:j + 1])[::-1]))
        gain_margin = -20 * math.log10(float(np.interp(math.log(f180), np.log(frequencies[j - 1:j + 1]),
                                                       magnitude[j - 1:j + 1])))
    return {"ugf_hz": ugf, "pm_deg": pm, "gm_db": gain_margin, "f180_hz": f180,
            "dc_loop_db": 20 * math.log10(abs(dc))}


def open_loop_poles(corner):
    keep = [i for i, name in enumerate(NODES) if name != "g1"]
    g = corner.circuit.g[np.ix_(keep, keep)]
    c = corner.circuit.c[np.ix_(keep, keep)]
    poles = np.linalg.eigvals(-np.linalg.solve(c, g))
    complex_poles = [p for p in poles if p.imag > 1e-6 * abs(p)]
    if not complex_poles:
        return None
    pole = min(complex_poles, key=abs)
    return {"pair_hz": abs(pole) / TWO_PI, "zeta": -pole.real / abs(pole)}


def input_noise(corner, config):
    noise = config["noise"]
    frequencies = np.logspace(math.log10(noise["f_low_hz"]), math.log10(noise["f_high_hz"]), 301)
    circuit = corner.circuit
    s = 1j * TWO_PI * frequencies
    y = circuit.g[None, :, :] + s[:, None, None] * circuit.c[None, :, :]
    _, gain = loop_response(corner, frequencies)
    unit = np.zeros(len(NODES), dtype=complex)
    unit[circuit.index["out"]] = 1.0
    adjoint = np.linalg.solve(np.transpose(y, (0, 2, 1)),
                              np.broadcast_to(unit, (len(frequencies), len(NODES)))[..., None])[..., 0]
    shares = {group: np.zeros_like(frequencies) for group in NOISE_GROUPS}
    owner = {member: group for group, members in NOISE_GROUPS.items() for member in members}
    for name, a, b, thermal, flicker in circuit.noise:
        za = adjoint[:, circuit.index[a]] if a in circuit.index else 0.0
        zb = adjoint[:, circuit.index[b]] if b in circuit.index else 0.0
        density = (thermal + flicker / frequencies) * np.abs(za - zb) ** 2 / np.abs(gain) ** 2
        shares[owner[name]] += density
    tg = 4 * BOLTZMANN * (corner.temp + 273.15) * config["parasitics"]["tg_ron_ohm"]
    shares["TG"] += tg
    power = {group: float(np.trapezoid(density, frequencies)) for group, density in shares.items()}
    total = sum(power.values())
    rms = math.sqrt(total)
    signal = noise["signal_vpp"] / (2 * math.sqrt(2))
    spot = math.sqrt(sum(density[-1] for density in shares.values()))
    return {"rms_v": rms, "dr_db": 20 * math.log10(signal / rms),
            "shares": {group: value / total for group, value in power.items()},
            "spot_100k": spot}


def offset_sigma(tables, design):
    devices = design.devices
    points = {name: device_point(tables, mos, "tt") for name, mos in devices.items()}

    def vt_sigma(name):
        mos = devices[name]
        return math.sqrt(2) * AVT[mos.kind] / math.sqrt(mos.width * 1e6 * mos.length)

    gm1 = gm_of(points, devices, "M1")
    gm7 = gm_of(points, devices, "M7")
    w_r, l_r, b_r = design.r_geometry
    r1 = rppd_resistance(w_r, l_r, b_r, RPPD_SHEET["typ"], 27.0)
    gm7_degenerated = gm7 / (1 + gm7 * (1 + points["M7"]["gmb_gm"]) * r1)
    shares = {
        "pair": vt_sigma("M1"),
        "sinks": vt_sigma("M7") * gm7_degenerated / gm1,
        "mirror": vt_sigma("M3") * gm_of(points, devices, "M3") / gm1,
    }
    shares["total"] = math.sqrt(sum(value ** 2 for value in shares.values()))
    return shares


# SIZING MODE

def width_for(tables, kind, corner, length, gmid, current, name):
    try:
        point = tables.at_gmid(kind, corner, length, gmid)
    except TableLookupError as error:
        raise SizingError(f"{name}: {error}") from None
    return current / point["id_w"], point


def size_output(tables, config, iq, devices):
    entries = config["devices"]
    for name, key, kind in (("M9", "m9", "pmos"), ("M10", "m10", "nmos")):
        width, _ = width_for(tables, kind, "tt", entries[key]["l"], entries[key]["gm_id"], iq, name)
        devices[name] = Mos(name, kind, width, entries[key]["l"], iq)


def size_design(tables, config):
    target = config["target"]
    entries = config["devices"]
    passives = config["passives"]
    tail = config["currents"]["tail_a"]
    sink = config["currents"]["sink_a"]
    branch = branch_current(config["currents"])
    omega = TWO_PI * target["gbw_hz"]
    cload = target["cload_f"]
    notes = []

    devices = {}
    for name, key, kind, current in (("M0", "m0", "pmos", tail), ("M5", "m5", "nmos", branch),
                                     ("M3", "m3", "pmos", branch), ("M3C", "m3c", "pmos", branch)):
        width, _ = width_for(tables, kind, "tt", entries[key]["l"], entries[key]["gm_id"], current, name)
        devices[name] = Mos(name, kind, width, entries[key]["l"], current)
    devices["M6"] = Mos("M6", "nmos", devices["M5"].width, devices["M5"].length, branch)
    devices["M4"] = Mos("M4", "pmos", devices["M3"].width, devices["M3"].length, branch)
    devices["M4C"] = Mos("M4C", "pmos", devices["M3C"].width, devices["M3C"].length, branch)

    resistance = passives["r_drop_v"] / sink
    cb = passives["cb_f"]
    gmid9 = entries["m9"]["gm_id"]
    gmid10 = entries["m10"]["gm_id"]

    # eq. 10 needs omega_T, which depends weakly on Iq through the fixed parasitics
    iq = config["currents"]["output_a"]
    for _ in range(20):
        size_output(tables, config, iq, devices)
        p9 = tables.at_gmid("pmos", "tt", devices["M9"].length, gmid9)
        p10 = tables.at_gmid("nmos", "tt", devices["M10"].length, gmid10)
        p4c = tables.at_gmid("pmos", "tt", devices["M4C"].length, entries["m3c"]["gm_id"])
        p6 = tables.at_gmid("nmos", "tt", devices["M6"].length, entries["m5"]["gm_id"])
        c_g10 = p10["cgg_w"] * devices["M10"].width + cb * passives["cmim_bottom_fraction"]
        divider = cb / (cb + c_g10)
        gml = (gmid9 + gmid10 * divider) * iq
        cp1 = (p9["cgg_w"] * devices["M9"].width + cb * c_g10 / (cb + c_g10)
               + p4c["cdd_w"] * devices["M4C"].width + p6["cdd_w"] * devices["M6"].width
               + config["parasitics"]["clamp_f"] + config["parasitics"]["wire_v1_f"])
        omega_t = gml / cp1
        ceq_eq10 = 9 * omega * cload / (8 * omega_t)
        gm1 = max(omega * ceq_eq10, target["gm1_min_s"])
        ceq = gm1 / omega
        gmc = target["gmc_ratio"] * gm1
        eta8 = 0.25
        for _ in range(20):
            gmid8 = gmc / ((1 + eta8) * sink)
            width8, p8 = width_for(tables, "nmos", "tt", entries["m7"]["l"], gmid8, sink, "M8")
            eta8 = p8["gmb_gm"]
        gml_eq9 = 6 * (gmid9 + gmid10) / ((1 + eta8) * gmid8) * gm1
        iq_new = gml_eq9 / (gmid9 + gmid10 * divider)
        if abs(iq_new - iq) < 1e-3 * iq:
            iq = iq_new
            break
        iq = iq_new
    else:
        raise SizingError("eq. 9 and eq. 10 did not converge on Iq")
    size_output(tables, config, iq, devices)
    start = {"omega_t": omega_t, "ceq_eq10": ceq_eq10, "ceq": ceq, "gm1": gm1, "gmc": gmc,
             "gml_eq9": gml_eq9, "iq_eq9": iq, "eta8": eta8, "gmid8": gmid8}

    gmid1 = gm1 / (tail / 2)
    width1, _ = width_for(tables, "pmos", "tt", entries["m1"]["l"], gmid1, tail / 2, "M1")
    if gm1 > omega * ceq_eq10:
        notes.append(f"Gm1 raised from {omega * ceq_eq10 * 1e6:.1f} uS (eq. 10) to the noise floor "
                     f"{gm1 * 1e6:.1f} uS, and Ceq follows from GBW")
    for name in ("M1", "M2"):
        devices[name] = Mos(name, "pmos", width1, entries["m1"]["l"], tail / 2)
    for name in ("M7", "M8"):
        devices[name] = Mos(name, "nmos", width8, entries["m7"]["l"], sink)
    cc = ceq * (1 + gmc * resistance) / (gmc * resistance)

    w_r = passives["rppd_w_um"]
    side_cc = cmim_square(cc)
    side_cb = cmim_square(cb)
    design = Design(devices, (w_r, rppd_length(resistance, w_r), 0), [(side_cc, side_cc)],
                    [(side_cb, side_cb)], "sizing from design/sizing.toml", notes)

    # raise GmL, and Iq with it, until every worst case meets the margin
    steps = 0
    while True:
        margins = {name: stability(build_corner(tables, design, config, name,
                                                target["worst_cload_f"], 1))["pm_deg"]
                   for name in target["worst_corners"]}
        lowest = min(margins, key=margins.get)
        if margins[lowest] >= target["pm_deg"]:
            break
        iq *= target["gml_step"]
        steps += 1
        if iq > target["iq_max_a"]:
            raise SizingError(f"phase margin at {lowest} stays at {margins[lowest]:.1f} deg "
                              f"with Iq at its limit {target['iq_max_a'] * 1e6:.0f} uA")
        size_output(tables, config, iq, devices)
    start["steps"] = steps
    start["iq"] = iq
    start["gmid1"] = gmid1
    return design, start


# NETLIST MODE

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
MOS_ROLES = {"XM0": "pmos", "XM1": "pmos", "XM2": "pmos", "XM3": "pmos", "XM4": "pmos",
             "XM3C": "pmos", "XM4C": "pmos", "XM5": "nmos", "XM6": "nmos", "XM7": "nmos",
             "XM8": "nmos", "XM9": "pmos", "XM10": "nmos"}
KIT_MOS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}


def parse_value(text, where):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise SizingError(f"{where}: cannot parse value '{text}'")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2)]
    return value


def netlist_lines(path):
    path = Path(path)
    if not path.exists():
        raise SizingError(f"netlist {path} not found")
    logical = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split(";")[0]
        line = re.split(r"\s\$\s", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not logical:
                raise SizingError(f"{path}:{number}: continuation line with nothing to continue")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + line[1:])
            continue
        logical.append((number, line))
    return logical


def parse_instance(line, path, number):
    tokens = line.split()
    params = {}
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise SizingError(f"{path}:{number}: malformed parameter '{token}'")
            params[key.lower()] = value
        else:
            positional.append(token)
    if not positional:
        raise SizingError(f"{path}:{number}: instance without a model in '{line}'")
    return tokens[0], positional[:-1], positional[-1].lower(), params


def instance_role(name, roles):
    upper = name.upper()
    if upper in roles:
        return upper
    base, _, copy = upper.rpartition("_")
    if base in roles and copy.isdigit():
        return base
    return None


def mos_size(params, where):
    for key in ("w", "l"):
        if key not in params:
            raise SizingError(f"{where}: no {key}=")
    width = parse_value(params["w"], where) * parse_value(params.get("m", "1"), where)
    return width, parse_value(params["l"], where) * 1e6


def cmim_size(params, where):
    for key in ("w", "l"):
        if key not in params:
            raise SizingError(f"{where}: no {key}=")
    if "m" in params:
        raise SizingError(f"{where}: repeat the capacitor instead of m=")
    return parse_value(params["w"], where) * 1e6, parse_value(params["l"], where) * 1e6


def read_netlist(path, config):
    instances = []
    for number, line in netlist_lines(path):
        if line.startswith("."):
            continue
        if line[0].upper() != "X":
            raise SizingError(f"{path}:{number}: '{line.split()[0]}' is not a kit subcircuit "
                              "instance, and the reader takes no other element")
        name, pins, model, params = parse_instance(line, path, number)
        instances.append((f"{path}:{number} {name}", name.upper(), [pin.lower() for pin in pins],
                          model, params))

    # ROLES OF EQ. 1
    mos = {}
    lengths = {}
    nodes = {}
    resistors = {}
    caps = {"XCC": [], "XCB": []}
    others = []
    for where, upper, pins, model, params in instances:
        role = instance_role(upper, MOS_ROLES)
        if role is not None:
            if model not in KIT_MOS:
                raise SizingError(f"{where}: expected an sg13_hv MOS, found {model}")
            if KIT_MOS[model] != MOS_ROLES[role]:
                raise SizingError(f"{where}: {role} must be {MOS_ROLES[role]}, found {model}")
            if len(pins) != 4:
                raise SizingError(f"{where}: expected four pins, found {len(pins)}")
            width, length = mos_size(params, where)
            if role in lengths and abs(lengths[role] - length) > 1e-9:
                raise SizingError(f"{where}: copies of {role} differ in length")
            lengths[role] = length
            mos[role] = mos.get(role, 0.0) + width
            nodes.setdefault(role, pins)
        elif upper in ("XR1", "XR2"):
            if model != "rppd":
                raise SizingError(f"{where}: expected rppd, found {model}")
            for key in ("w", "l"):
                if key not in params:
                    raise SizingError(f"{where}: no {key}=")
            resistors[upper] = (parse_value(params["w"], where) * 1e6,
                                parse_value(params["l"], where) * 1e6,
                                parse_value(params.get("b", "0"), where))
        elif upper.startswith(("XCC", "XCB")):
            if model != "cap_cmim":
                raise SizingError(f"{where}: expected cap_cmim, found {model}")
            caps[upper[:3]].append(cmim_size(params, where))
        else:
            others.append((where, upper, pins, model, params))
    missing = [role for role in MOS_ROLES if role not in mos]
    missing += [name for name in ("XR1", "XR2") if name not in resistors]
    missing += [f"{prefix}*" for prefix, parts in caps.items() if not parts]
    if missing:
        raise SizingError(f"netlist {path} lacks {', '.join(missing)}")
    if resistors["XR1"] != resistors["XR2"]:
        raise SizingError(f"netlist {path}: XR1 and XR2 differ")
    if nodes["XM1"][1] != "inn" or nodes["XM2"][1] != "inp":
        raise SizingError(f"netlist {path}: XM1's gate must be inn and XM2's inp")
    pair_bulk_at_source = nodes["XM1"][3] == nodes["XM1"][2]

    # OTHER DEVICES AT V1
    v1 = nodes["XM9"][1]
    supplies = {nodes["XM9"][2], nodes["XM10"][2]}
    v1_cap_parts = []
    clamps = []
    unmodelled = []
    plates = {pin for _, _, pins, model, _ in others if model == "cap_cmim" and v1 not in pins for pin in pins}
    for where, upper, pins, model, params in others:
        on_v1 = v1 in pins
        if model == "cap_cmim" and on_v1:
            if len(pins) != 2:
                raise SizingError(f"{where}: expected two pins, found {len(pins)}")
            other = pins[1] if pins[0] == v1 else pins[0]
            if other not in supplies:
                raise SizingError(f"{where}: a capacitor from {v1} to {other} is not modelled, "
                                  f"only to {' or '.join(sorted(supplies))}")
            v1_cap_parts.append((upper, *cmim_size(params, where)))
        elif model in KIT_MOS and on_v1:
            if len(pins) != 4:
                raise SizingError(f"{where}: expected four pins, found {len(pins)}")
            drain, gate, source, bulk = pins
            far = source if drain == v1 else drain
            if gate not in (drain, source) and far in plates:
                # A refresh switch: its far end is Cs, which the model leaves out
                unmodelled.append(upper)
                continue
            if gate != drain or bulk != source or v1 not in (drain, source):
                raise SizingError(f"{where}: a device on {v1} is modelled only as a diode that is "
                                  "off at rest, gate on drain and bulk on source")
            width, length = mos_size(params, where)
            clamps.append(Mos(upper, KIT_MOS[model], width, length, 0.0))
        elif on_v1:
            raise SizingError(f"{where}: {model} on {v1} is not modelled")
        else:
            unmodelled.append(upper)

    currents = currents_of(config["operating_point"], config["operating_point"]["output_a"])
    devices = {}
    for role, width in mos.items():
        name = role[1:]
        devices[name] = Mos(name, MOS_ROLES[role], width, lengths[role], currents[name])
    return Design(devices, resistors["XR1"], caps["XCC"], caps["XCB"], f"netlist {path}", [],
                  pair_bulk_at_source, v1_cap_parts, clamps, unmodelled, estimates=False)


# REPORT

def report(tables, design, config, start):
    target = config["target"]
    lines = []
    add = lines.append
    add("CUEDRIVE CORE PREDICTION")
    add(f"source: {design.source}")
    add("model: eq. 1 of the recycling current-buffer paper extended to a nodal model of every device "
        "(mirror doublet, cascode and fold poles, M8 source pole, TG and ladder pole, feedback factor), "
        "loop gain swept numerically")
    add("devices: gm/ID tables from ngspice at |VDS| 0.6 V and VSB 0, so body bias and drain voltage "
        "are not modelled; noise uses the PSP thermal (sid) and flicker (sfl, taken as 1/f) densities")
    load = config["load"]
    add(f"load: pad {load['pad_f'] * 1e12:g} pF and half the rest at out, the other half behind "
        f"{load['trace_ohm']:g} Ohm, {load['sample_f'] * 1e12:g} pF behind {load['switch_ohm']:g} Ohm")
    if design.estimates:
        add("parasitics: estimated wire loads and cap_cmim bottom plates of design/sizing.toml")
    else:
        currents = config["operating_point"]
        add("parasitics: the netlist's own devices only, with no wire or bottom-plate estimate "
            "(the kit's cap_cmim has no bottom plate)")
        add(f"currents: [operating_point] of design/sizing.toml at every corner, tail "
            f"{currents['tail_a'] * 1e6:.2f} uA, each sink {currents['sink_a'] * 1e6:.2f} uA, "
            f"output {currents['output_a'] * 1e6:.2f} uA")
    add("")
    if start:
        add("SIZING STEPS (tt)")
        add(f"  omega_T of the class-AB stage   {start['omega_t'] / TWO_PI / 1e6:8.1f} MHz (fT)")
        add(f"  Ceq from eq. 10                 {start['ceq_eq10'] * 1e12:8.3f} pF")
        add(f"  Gm1                             {start['gm1'] * 1e6:8.1f} uS (pair gm/ID {start['gmid1']:.1f})")
        add(f"  Ceq used                        {start['ceq'] * 1e12:8.3f} pF")
        add(f"  Gmc = {target['gmc_ratio']:g} Gm1                   {start['gmc'] * 1e6:8.1f} uS (M8 gm/ID {start['gmid8']:.1f}, "
            f"eta {start['eta8']:.2f})")
        add(f"  GmL from eq. 9                  {start['gml_eq9'] * 1e6:8.1f} uS (Iq {start['iq_eq9'] * 1e6:.1f} uA)")
        add(f"  GmL steps for {target['pm_deg']:.0f} deg at {' and '.join(target['worst_corners'])}, "
            f"{target['worst_cload_f'] * 1e12:.0f} pF   {start['steps']}")
        add(f"  Iq                              {start['iq'] * 1e6:8.1f} uA")
        for note in design.notes:
            add(f"  note: {note}")
        add("")

    add("DEVICES")
    add(f"  {'device':<8}{'kit':<14}{'W um':>8}{'L um':>7}{'ID uA':>8}{'gm/ID tt':>10}{'gm uS tt':>10}")
    for name in ("M0", "M1", "M2", "M7", "M8", "M5", "M6", "M3", "M4", "M3C", "M4C", "M9", "M10"):
        mos = design.devices[name]
        point = device_point(tables, mos, "tt")
        add(f"  {name:<8}{'sg13_hv_' + mos.kind:<14}{mos.width * 1e6:8.2f}{mos.length:7.2f}"
            f"{mos.current * 1e6:8.2f}{point['gm_id']:10.2f}{point['gm_id'] * mos.current * 1e6:10.1f}")
    w_r, l_r, b_r = design.r_geometry
    add(f"  R1/R2   rppd w {w_r:.2f} um l {l_r:.2f} um b {b_r:g}: "
        f"{rppd_resistance(w_r, l_r, b_r, RPPD_SHEET['typ'], 27.0) / 1e3:.2f} kOhm typical")
    cc = sum(cmim_capacitance(w, l, "typ", 27.0) for w, l in design.cc_parts)
    cb = sum(cmim_capacitance(w, l, "typ", 27.0) for w, l in design.cb_parts)
    add(f"  Cc      cap_cmim {' + '.join(f'w {w:.2f} l {l:.2f}' for w, l in design.cc_parts)} um: "
        f"{cc * 1e12:.3f} pF typical")
    add(f"  Cb      cap_cmim {' + '.join(f'w {w:.2f} l {l:.2f}' for w, l in design.cb_parts)} um: "
        f"{cb * 1e12:.3f} pF typical")
    if not design.estimates:
        loads = v1_loads(tables, design, config, "tt")
        for name, w, l in design.v1_cap_parts:
            add(f"  {name:<8}cap_cmim w {w:.2f} l {l:.2f} um from V1 to a supply: "
                f"{loads[name] * 1e15:.1f} fF typical, in Cp1")
        for mos in design.clamps:
            add(f"  {mos.name:<8}sg13_hv_{mos.kind} diode W {mos.width * 1e6:.2f} um L {mos.length:.2f} um "
                f"on V1, off at rest: {loads[mos.name] * 1e15:.1f} fF at tt, in Cp1, far end taken as "
                "AC ground")
        if design.unmodelled:
            add(f"  not modelled: {', '.join(design.unmodelled)}")
    add("")

    offset = offset_sigma(tables, design)
    add("OFFSET SIGMA, tt, THRESHOLD MISMATCH ONLY (R1/R2 mismatch not estimated)")
    add("  " + ", ".join(f"{name} {value * 1e3:.2f} mV" for name, value in offset.items()))
    add("")

    currents = config["currents"]
    iq = design.devices["M10"].current
    branch = design.devices["M5"].current
    add("STAGE CURRENTS")
    add(f"  tail {currents['tail_a'] * 1e6:.2f} uA, each sink {currents['sink_a'] * 1e6:.2f} uA, "
        f"each mirror branch {branch * 1e6:.2f} uA, output {iq * 1e6:.2f} uA")
    add(f"  core from vdd {(currents['tail_a'] + 2 * branch + iq) * 1e6:.2f} uA, bias not included")
    add("")

    add("GAIN 1")
    add(f"  {'corner':<8}{'CL pF':>6}{'pair MHz':>9}{'zeta':>6}{'pair* MHz':>10}{'zeta*':>6}"
        f"{'zero MHz':>9}{'UGF MHz':>8}{'PM deg':>7}{'GM dB':>6}{'dbl MHz':>8}{'Cp1 fF':>7}"
        f"{'fT MHz':>7}{'Gm1 uS':>7}{'Gmc uS':>7}{'GmL uS':>7}{'DC dB':>6}")
    worst_pm = (None, math.inf)
    for corner_name in CORNERS:
        for cload in LOADS:
            corner = build_corner(tables, design, config, corner_name, cload, 1)
            result = stability(corner)
            eig = open_loop_poles(corner)
            v = corner.values
            pair = f"{eig['pair_hz'] / 1e6:10.2f}{eig['zeta']:6.2f}" if eig else f"{'none':>10}{'':>6}"
            gain_margin = f"{result['gm_db']:6.1f}" if math.isfinite(result["gm_db"]) else f"{'inf':>6}"
            add(f"  {corner_name:<8}{cload * 1e12:6.0f}{v['pair_hz'] / 1e6:9.2f}{v['zeta']:6.2f}{pair}"
                f"{v['zero_hz'] / 1e6:9.2f}{result['ugf_hz'] / 1e6:8.2f}{result['pm_deg']:7.1f}"
                f"{gain_margin}{v['doublet_hz'] / 1e6:8.1f}{v['cp1'] * 1e15:7.0f}{v['ft_hz'] / 1e6:7.0f}"
                f"{v['gm1'] * 1e6:7.1f}{v['gmc'] * 1e6:7.1f}{v['gml'] * 1e6:7.1f}{result['dc_loop_db']:6.1f}")
            if result["pm_deg"] < worst_pm[1]:
                worst_pm = (f"{corner_name} {cload * 1e12:.0f} pF", result["pm_deg"])
    add("  pair and zeta from eq. 1 closed form; pair* and zeta* the lowest complex open-loop pole of "
        "the nodal model; zero from eq. 1; dbl the mirror pole gm3/C; DC at s = 0 with M10 fed only "
        "through the pseudo-resistors")
    add(f"  lowest phase margin {worst_pm[1]:.1f} deg at {worst_pm[0]}")
    add("")

    add("GAINS 2, 4, 8")
    add(f"  {'corner':<8}" + "".join(f"{f'G{g} {int(c * 1e12)}p PM':>12}" for g in GAINS[1:] for c in (75e-12, 125e-12))
        + "".join(f"{f'G{g} pole MHz':>13}" for g in GAINS[1:]))
    for corner_name in CORNERS:
        cells = []
        poles = []
        for gain in GAINS[1:]:
            for cload in (75e-12, 125e-12):
                corner = build_corner(tables, design, config, corner_name, cload, gain)
                cells.append(f"{stability(corner)['pm_deg']:12.1f}")
            poles.append(f"{corner.values['ladder_pole'] / 1e6:13.1f}")
        add(f"  {corner_name:<8}" + "".join(cells) + "".join(poles))
    add("")

    noise = config["noise"]
    add(f"NOISE, GAIN 1, {noise['f_low_hz']:g} Hz TO {noise['f_high_hz'] / 1e3:g} kHz, INPUT-REFERRED, "
        f"{noise['signal_vpp']:g} Vpp SINE")
    add(f"  {'corner':<8}{'temp':>5}{'uV rms':>8}{'nV/rtHz 100k':>13}{'DR dB':>7}  shares %")
    for corner_name in CORNERS:
        corner = build_corner(tables, design, config, corner_name, target["cload_f"], 1)
        result = input_noise(corner, config)
        shares = " ".join(f"{group} {share * 100:.0f}" for group, share in result["shares"].items())
        add(f"  {corner_name:<8}{corner.temp:5.0f}{result['rms_v'] * 1e6:8.2f}"
            f"{result['spot_100k'] * 1e9:13.1f}{result['dr_db']:7.1f}  {shares}")
    add("  flicker from the PSP sfl density of each device, integrated as 1/f")
    add("")

    if not design.estimates:
        add("LIMITATIONS OF THE NETLIST MODE")
        add("  currents do not follow the corner, since the bias mirrors' ratio error comes from the "
            "operating point at tt")
        add("  body bias is not modelled: M5 and M6 sit about 0.9 V above their bulk and M3C and M4C "
            "about 0.65 V, which shifts their gm and capacitances by a few percent")
        add("  drain voltage is not modelled: a cascode pushed near triode has more gds and gate-drain "
            "capacitance than the tables give, and the DC gain here is then too high")
        add("  the devices listed as not modelled load M10's gate, the clamp's replica node and the "
            "bias lines by a few fF, against Cb and M10's gate capacitance")
        add("")

    add("WORST CASE")
    met = True
    for name in target["worst_corners"]:
        result = stability(build_corner(tables, design, config, name, target["worst_cload_f"], 1))
        corner_met = result["pm_deg"] >= target["pm_deg"] - 0.05
        met = met and corner_met
        add(f"  {name}, {target['worst_cload_f'] * 1e12:.0f} pF, gain 1: PM {result['pm_deg']:.1f} deg "
            f"against {target['pm_deg']:.0f} deg: {'met' if corner_met else 'NOT MET'}")
    return "\n".join(lines) + "\n", met


def main():
    parser = argparse.ArgumentParser(description="Size the cuedrive core or predict a netlist's loop")
    parser.add_argument("--config", default=str(ROOT / "design" / "sizing.toml"))
    parser.add_argument("--tables", default=str(ROOT / "build" / "gmid" / "tables.npz"))
    parser.add_argument("--netlist", help="predict this core netlist instead of sizing")
    parser.add_argument("--out", help="also write the report here")
    args = parser.parse_args()
    try:
        config = load_config(args.config)
        tables = Tables.load(args.tables)
        if args.netlist:
            design, start = read_netlist(args.netlist, config), None
        else:
            design, start = size_design(tables, config)
        text, met = report(tables, design, config, start)
    except (SizingError, TableLookupError) as error:
        sys.exit(f"size_core: {error}")
    print(text, end="")
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    if not met:
        sys.exit("size_core: the worst-case phase margin is below its target")


if __name__ == "__main__":
    main()
