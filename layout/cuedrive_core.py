#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pcells  # noqa: E402

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
LEVELS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4, "Metal5": METAL5,
          "TopMetal1": TOPMETAL1}

# PITCHES AND CLEARANCES, um
DEVICE_GAP = 1.2
WELL_GAP = 3.3  # NBL.d and NW.b1 from one device's tap to the next well
TAP_GAP = 0.9  # NBL.f from the tap's buried layer to the device's P+
TIE_CLEAR = 1.35  # from the tallest active to its row's tap strip
BAR = 0.3
SOURCE_BAR = (-0.75, -0.45)  # below the active
GATE_VIA = 0.33  # above the active
DRAIN_BAR = 0.70  # above the active
STUB_WIDTH = 0.2
TRACK_WIDTH = 0.2
TRACK_PITCH = 0.6
CHANNEL_MARGIN = 1.0
CHANNEL_MIN = 4.0  # NBL.d between wells of different nets across a channel
SPINE_PITCH = 0.8
CAPACITOR_GAP = 3.6

PORTS = "vdd vss inp inn out vbp vbpc vbnc vbn vbo phshare phpre".split()

# The loop's phase margin is most sensitive to the capacitance on the output stage's gates, so
# their tracks keep a free slot on each side.
# The refresh switches' gates sit behind 300 kOhm, so an edge on a neighbouring track moves them
# too. They keep a free slot on each side as well.
SPACED_NETS = {"v1", "g10", "gsn", "gsp", "gpn", "gpp"}

# Every 3.3 V refresh edge that couples into V1, g10 or the plates of Cs kicks out, so in each
# channel the refresh nets take the lowest tracks, each pair's together, and those nodes the highest.
REFRESH_ORDER = ["gsn", "phshare", "shareb", "gsp", "gpn", "phpre", "preb", "gpp"]
QUIET_NETS = {"v1", "g10", "csv", "csg"}


# DEVICES

@dataclass
class Mos:
    name: str
    kind: str  # p or n
    w: float  # total, um
    l: float
    ng: int
    d: str
    g: str
    s: str
    tap: bool = False  # own well, tied to the source

    @property
    def pcell(self):
        return "pmosHV" if self.kind == "p" else "nmosHV"

    @property
    def cell(self):
        return f"{self.pcell}_w{self.w:g}_l{self.l:g}_ng{self.ng}".replace(".", "p")


def dummy(kind, w, l, net):
    return Mos("dummy", kind, w, l, 1, net, net, net)


@dataclass
class Row:
    kind: str
    devices: list
    tie: str = None  # net of the tap strips
    gap: float = DEVICE_GAP
    pins: list = field(default_factory=list)  # (net, x, y, up or down)


def input_pair():
    units = {"A": Mos("M1", "p", 10, 1, 2, "f1", "inn", "tail"),
             "B": Mos("M2", "p", 10, 1, 2, "f2", "inp", "tail")}
    edge = dummy("p", 5, 1, "tail")
    return [edge] + [units[letter] for letter in "ABBAABBA"] + [edge]


# Each refresh switch's drain to V1 or g10 sits beside a quiet gate, never beside the gate of the
# other pair, whose edges would otherwise couple straight into V1 or g10.
ROWS = [
    Row("n", [
        dummy("n", 6, 1, "vss"),
        Mos("M7", "n", 48, 1, 8, "f1", "vbn", "s7"),
        Mos("M8", "n", 48, 1, 8, "f2", "vbn", "s8"),
        dummy("n", 6, 1, "vss"),
        Mos("M5", "n", 8, 1, 2, "x3", "vbnc", "f1"),
        Mos("M6", "n", 8, 1, 2, "v1", "vbnc", "f2"),
        Mos("M10", "n", 16, 0.5, 4, "out", "g10", "vss"),
        Mos("MCN", "n", 4, 0.5, 1, "r1", "vbo", "vss"),
        Mos("MTC", "n", 1, 0.5, 1, "rt", "rt", "rtc"),
        Mos("SBO", "n", 0.3, 0.45, 1, "vbo", "gpn", "csg"),
        Mos("SG10", "n", 0.3, 0.45, 1, "g10", "gsn", "csg"),
        Mos("MT10", "n", 1, 0.5, 1, "rtc", "vbo", "vss"),
        Mos("ISN", "n", 0.3, 0.45, 1, "shareb", "phshare", "vss"),
        Mos("IPN", "n", 0.3, 0.45, 1, "preb", "phpre", "vss"),
    ], tie="vss"),
    Row("p", input_pair(), tie="tail"),
    Row("p", [
        dummy("p", 8, 2, "vdd"),
        Mos("M3", "p", 16, 2, 2, "m3", "x3", "vdd"),
        Mos("M4", "p", 16, 2, 2, "m4", "x3", "vdd"),
        dummy("p", 8, 2, "vdd"),
        Mos("M3C", "p", 8, 1, 2, "x3", "vbpc", "m3"),
        Mos("M4C", "p", 8, 1, 2, "v1", "vbpc", "m4"),
        Mos("M0", "p", 5, 2, 1, "tail", "vbp", "vdd"),
        Mos("M9", "p", 35, 0.5, 7, "out", "v1", "vdd"),
        Mos("M9R", "p", 5, 0.5, 1, "r1", "r1", "vdd"),
        Mos("SRT", "p", 0.3, 0.55, 1, "rt", "gpp", "csv"),
        Mos("SV1", "p", 0.3, 0.55, 1, "v1", "gsp", "csv"),
        Mos("MT9", "p", 3, 0.5, 1, "rt", "rt", "vdd"),
        Mos("ISP", "p", 0.6, 0.4, 1, "shareb", "phshare", "vdd"),
        Mos("IPP", "p", 0.6, 0.4, 1, "preb", "phpre", "vdd"),
    ], tie="vdd"),
    Row("p", [
        Mos("MR1", "p", 0.5, 2, 1, "g10", "g10", "pr1", tap=True),
        Mos("MR2", "p", 0.5, 2, 1, "pr1", "pr1", "pr2", tap=True),
        Mos("MR3", "p", 0.5, 2, 1, "pr2", "pr2", "vbo", tap=True),
        Mos("MR4", "p", 0.5, 2, 1, "vbo", "vbo", "pr3", tap=True),
        Mos("MR5", "p", 0.5, 2, 1, "pr3", "pr3", "pr4", tap=True),
        Mos("MR6", "p", 0.5, 2, 1, "pr4", "pr4", "g10", tap=True),
        Mos("MCU", "p", 2, 1, 1, "r1", "r1", "v1", tap=True),
        Mos("MCL", "p", 2, 1, 1, "v1", "v1", "r1", tap=True),
    ], gap=WELL_GAP),
]

CAPACITORS = [  # name, top plate, bottom plate, side in um, in the column from its bottom or above the rows
    ("CS", "csg", "csv", 14, "column"),
    ("CC1", "out", "s8", 40, "column"),
    ("CB", "v1", "g10", 30, "column"),
    ("CP1", "vdd", "v1", 10, "rows"),
]

RESISTOR_WIDTH = 1
RESISTOR_LENGTH = 76
RESISTOR_PITCH = 2.4
RESISTOR_CELL = f"rppd_w{RESISTOR_WIDTH}_l{RESISTOR_LENGTH}"
RESISTORS = [("dummy", None), ("R1", "s7"), ("R2", "s8"), ("dummy", None)]  # lower head's net

# Refresh gate resistors right of the rows. Each is two rhigh legs joined at their far ends, so both
# heads lie in the channel that takes its switch's gate, and the gate net needs no spine beside other
# refresh lines. Name, driven head, gate head and channel.
GATE_RESISTOR_WIDTH = 0.5
GATE_RESISTOR_LENGTH = 50  # each leg
GATE_RESISTOR_CELL = f"rhigh_w{GATE_RESISTOR_WIDTH:g}_l{GATE_RESISTOR_LENGTH}".replace(".", "p")
GATE_RESISTORS = [("RSN", "phshare", "gsn", 1), ("RPN", "phpre", "gpn", 1),
                  ("RSP", "shareb", "gsp", 3), ("RPP", "preb", "gpp", 3)]
GATE_RESISTOR_PITCH = 2.4

VIAS = {  # bottom, top, vias a side
    "viag2": ("GatPoly", "Metal2", 1),
    "via12": ("Metal1", "Metal2", 1),
    "via14": ("Metal1", "Metal4", 1),
    "via23": ("Metal2", "Metal3", 1),
    "via24": ("Metal2", "Metal4", 1),
    "via34": ("Metal3", "Metal4", 1),
    "via35": ("Metal3", "Metal5", 1),
    "via45": ("Metal4", "Metal5", 2),
    "via4t": ("Metal4", "TopMetal1", 2),
}


# KIT CELLS

def tie_strip(kind, length):
    return f"{kind}_{length:.2f}".replace(".", "p")


def row_length(row):
    """Length of a row's tap strip, from the PCells' pitch: one finger takes l + 0.38 um."""
    width = 0.0
    for device in row.devices:
        width += device.ng * (device.l + 0.38) + 0.30 + row.gap
        if device.tap:
            width += TAP_GAP + 1.0
    return width - row.gap + 1.6


def kit_cells():
    cells = {}
    for row in ROWS:
        for device in row.devices:
            cells[device.cell] = (device.pcell, {"w": f"{device.w:g}u", "l": f"{device.l:g}u",
                                                 "ng": str(device.ng)})
        if row.tie:
            kind = "ptap" if row.kind == "n" else "ntap"
            cells[tie_strip(kind, row_length(row))] = (f"{kind}1", {"w": f"{row_length(row):.2f}u", "l": "1u"})
    for _, _, _, side, _ in CAPACITORS:
        cells[f"cmim_{side}"] = ("cmim", {"w": f"{side}u", "l": f"{side}u"})
    cells[RESISTOR_CELL] = ("rppd", {"w": f"{RESISTOR_WIDTH}u", "l": f"{RESISTOR_LENGTH}u", "b": "0"})
    cells[GATE_RESISTOR_CELL] = ("rhigh", {"w": f"{GATE_RESISTOR_WIDTH:g}u", "l": f"{GATE_RESISTOR_LENGTH}u",
                                           "b": "0"})
    cells["ntap_unit"] = ("ntap1", {"w": "1u", "l": "1u"})
    for name, (bottom, top, count) in VIAS.items():
        cells[name] = ("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": count,
                                     "vn_rows": count, "vt1_columns": 1, "vt1_rows": 1})
    return [(name, pcell, parameters) for name, (pcell, parameters) in cells.items()]


def boxes(cell, layer):
    return sorted((x0, y0, x1, y1) for polygon in cell.polygons
                  if (polygon.layer, polygon.datatype) == layer
                  for (x0, y0), (x1, y1) in [polygon.bounding_box()])


def union(*found):
    return (min(b[0] for b in found), min(b[1] for b in found),
            max(b[2] for b in found), max(b[3] for b in found))


# DRAWING

class Drawing:
    def __init__(self, library, kit):
        self.library = library
        self.kit = kit
        self.top = gdstk.Cell("cuedrive_core")
        library.add(self.top)
        self.wires = []  # (layer, box, net), for the short check
        self.used = set()

    def place(self, name, x, y):
        if name not in self.used:
            self.library.add(self.kit[name])
            self.used.add(name)
        self.top.add(gdstk.Reference(self.kit[name], (x, y)))

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))
        if net is not None:
            self.wires.append((layer, box, net))

    def via(self, name, x, y, net, along="y"):
        self.place(name, x, y)

        # The inner pads of a stack are below the minimum metal area (Mn.d), so each gets a
        # pad of 0.15 um2 along the wire that leaves it.
        bottom, top, _ = VIAS[name]
        names = list(LEVELS)
        inner = names[names.index(bottom) + 1:names.index(top)] if bottom in LEVELS else []
        half_x, half_y = (0.15, 0.25) if along == "y" else (0.25, 0.15)
        for level in inner:
            self.rect(LEVELS[level], x - half_x, y - half_y, x + half_x, y + half_y, net)
        for polygon in self.kit[name].polygons:
            if (polygon.layer, polygon.datatype) in (METAL1, METAL2, METAL3, METAL4, METAL5):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                self.wires.append(((polygon.layer, polygon.datatype), (x + x0, y + y0, x + x1, y + y1), net))

    def check_shorts(self, space=0.2):
        by_layer = {}
        for layer, box, net in self.wires:
            by_layer.setdefault(layer, []).append((box, net))
        errors = []
        for layer, items in by_layer.items():
            items.sort(key=lambda item: item[0][0])
            for i, (a, net_a) in enumerate(items):
                for b, net_b in items[i + 1:]:
                    if b[0] > a[2] + space:
                        break
                    if net_a != net_b and b[1] < a[3] + space and a[1] < b[3] + space:
                        errors.append(f"{net_a} and {net_b} on {layer} at {a[0]:.2f},{a[1]:.2f}")
        return errors


# TRANSISTOR ROWS

def draw_mos(drawing, device, x, y, pins):
    cell = drawing.kit[device.cell]
    drawing.place(device.cell, x, y)
    active = union(*boxes(cell, ACTIV))
    height = active[3]
    strips = [b for b in boxes(cell, METAL1) if b[1] <= 0 and b[3] >= height]
    gates = [b for b in boxes(cell, GATPOLY) if b[3] > height]
    top = y + height

    # Gate: poly bar above the active, contact and pad on its left end
    drawing.rect(GATPOLY, x - 0.53, top + 0.18, x + gates[-1][2], top + 0.48)
    drawing.rect(METAL1, x - 0.56, top + 0.19, x - 0.20, top + 0.47, device.g)
    drawing.via("viag2", x - 0.38, top + GATE_VIA, device.g)
    pins.append((device.g, x - 0.38, top + GATE_VIA, "up"))

    # Drains up to a bar
    drains = strips[1::2]
    for strip in drains:
        drawing.rect(METAL1, x + strip[0], top, x + strip[2], top + DRAIN_BAR, device.d)
    drain_x = x + (drains[0][0] + drains[0][2]) / 2
    drain_y = top + DRAIN_BAR + BAR / 2
    drawing.rect(METAL1, min(x + drains[0][0], drain_x - BAR / 2), top + DRAIN_BAR,
                 max(x + drains[-1][2], drain_x + BAR / 2), top + DRAIN_BAR + BAR, device.d)
    drawing.via("via12", drain_x, drain_y, device.d)
    pins.append((device.d, drain_x, drain_y, "up"))

    # Sources down to a bar, which also takes the tap of a device in its own well
    sources = strips[0::2]
    for strip in sources:
        drawing.rect(METAL1, x + strip[0], y + SOURCE_BAR[0], x + strip[2], y, device.s)
    source_x = x + (sources[0][0] + sources[0][2]) / 2
    source_y = y + sum(SOURCE_BAR) / 2
    source_right = x + sources[-1][2]
    width = active[2]
    if device.tap:
        tap_x = x + active[2] + TAP_GAP
        drawing.place("ntap_unit", tap_x, y)
        drawing.rect(METAL1, tap_x + 0.08, y + SOURCE_BAR[0], tap_x + 0.92, y + 0.5, device.s)
        source_right = tap_x + 0.92
        well = union(*boxes(cell, NWELL), (active[2] + TAP_GAP - 0.62, -0.62, active[2] + TAP_GAP + 1.62, 1.62))
        drawing.rect(NWELL, x + well[0], y + well[1], x + well[2], y + well[3])
        drawing.rect(THICKGATEOX, x + well[0], y + well[1], x + well[2], y + well[3])
        width += TAP_GAP + 1.0
    drawing.rect(METAL1, min(x + sources[0][0], source_x - BAR / 2), y + SOURCE_BAR[0],
                 max(source_right, source_x + BAR / 2), y + SOURCE_BAR[1], device.s)
    drawing.via("via14", source_x, source_y, device.s)
    pins.append((device.s, source_x, source_y, "down"))
    return width, height


def draw_tie(drawing, kind, y, length, net, pins, direction):
    drawing.place(tie_strip(kind, length), -0.6, y)
    pin_x = length - 1.1
    drawing.rect(METAL1, -0.37, y + 0.03, length - 0.83, y + 0.97, net)
    drawing.via("via12" if direction == "up" else "via14", pin_x, y + 0.5, net)
    pins.append((net, pin_x, y + 0.5, direction))


def draw_row(drawing, row, y):
    """The row with its active bottoms at y; returns its bottom, top and right edge."""
    row.pins = []
    x = 0.0
    heights = []
    oxide = []
    for device in row.devices:
        width, height = draw_mos(drawing, device, x, y, row.pins)
        layer = THICKGATEOX if row.kind == "n" else NWELL
        oxide += [(x + b[0], y + b[1], x + b[2], y + b[3]) for b in boxes(drawing.kit[device.cell], layer)]
        heights.append(height)
        x += width + row.gap
    right = x - row.gap
    bottom = y + SOURCE_BAR[0] - 0.3
    top = y + max(heights) + DRAIN_BAR + BAR + 0.3
    if not row.tie:
        return bottom, top, right

    # Tap strips, and one well and thick oxide over the group
    length = row_length(row)
    if abs(right + 1.6 - length) > 0.01:
        raise SystemExit(f"cuedrive_core: a row is {right:.2f} um long, its tap strip {length:.2f} um")
    strip = y + max(heights) + TIE_CLEAR
    if row.kind == "n":
        bottom = y + SOURCE_BAR[0] - TIE_CLEAR
        draw_tie(drawing, "ptap", bottom, length, row.tie, row.pins, "down")
        bottom -= 0.3
    draw_tie(drawing, "ptap" if row.kind == "n" else "ntap", strip, length, row.tie, row.pins, "up")
    top = strip + 1.3
    area = union(*oxide)
    drawing.rect(THICKGATEOX, *area)
    if row.kind == "p":
        drawing.rect(NWELL, min(area[0], -0.84), area[1], max(area[2], length - 0.36), strip + 1.24)
    return bottom, top, right


# CHANNELS, TRACKS AND SPINES

def track_rank(net):
    refresh = REFRESH_ORDER.index(net) if net in REFRESH_ORDER else len(REFRESH_ORDER)
    return refresh, net in QUIET_NETS, net


def slots(pins):
    order = {}
    slot = 0
    for net in sorted({pin[0] for pin in pins}, key=track_rank):
        if net in SPACED_NETS and slot:
            slot += 1
        order[net] = slot
        slot += 2 if net in SPACED_NETS else 1
    return order, slot


def channel_height(pins):
    _, count = slots(pins)
    return max(CHANNEL_MIN, 2 * CHANNEL_MARGIN + max(count - 1, 0) * TRACK_PITCH)


def track_layout(channels):
    """The height of each net's track in each channel, as {(channel, net): y}."""
    tracks = {}
    for index, (bottom, pins) in enumerate(channels):
        for net, slot in slots(pins)[0].items():
            tracks[(index, net)] = bottom + CHANNEL_MARGIN + slot * TRACK_PITCH
    return tracks


def place_spines(channels, tracks, left, right):
    """A Metal5 spine for each net with tracks in two channels or more, near the net's pins.

    A spine's via stack leaves a Metal4 pad on each track, so the spine keeps clear of every
    Metal4 stub in those channels, and of the other spines.
    """
    stubs = [[pin[1] for pin in pins if pin[3] == "down"] for _, pins in channels]
    nets = {}
    for channel, net in tracks:
        nets.setdefault(net, []).append(channel)

    spines = {}
    for net in sorted(nets, key=lambda net: (-len(nets[net]), net)):
        if len(nets[net]) < 2:
            continue
        xs = sorted(pin[1] for index in nets[net] for pin in channels[index][1] if pin[0] == net)
        for step in range(int((right - left) / 0.05)):
            x = xs[len(xs) // 2] + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1)
            if (left <= x <= right
                    and all(abs(x - other) >= SPINE_PITCH for other in spines.values())
                    and all(abs(x - stub) >= 0.7 for index in nets[net] for stub in stubs[index])):
                spines[net] = x
                break
        else:
            raise SystemExit(f"cuedrive_core: no room for the spine of {net}")
    return spines


def draw_channels(drawing, channels, tracks, spines, reach):
    """Stubs, tracks and spines; reach holds the further ends that a track must run to."""
    for (index, net), track_y in tracks.items():
        xs = []
        for pin_net, x, y, direction in channels[index][1]:
            if pin_net != net:
                continue
            xs.append(x)
            if direction == "up":
                drawing.rect(METAL2, x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, track_y, net)
                drawing.via("via23", x, track_y, net)
            else:
                drawing.rect(METAL4, x - STUB_WIDTH / 2, track_y, x + STUB_WIDTH / 2, y, net)
                drawing.via("via34", x, track_y, net)
        if net in spines:
            xs.append(spines[net])
            drawing.via("via35", spines[net], track_y, net)
        xs += reach.get((index, net), [])
        xs.append(min(xs) + 0.6)  # Mn.d
        drawing.rect(METAL3, min(xs) - 0.15, track_y - TRACK_WIDTH / 2, max(xs) + 0.15,
                     track_y + TRACK_WIDTH / 2, net)

    for net, x in spines.items():
        ys = [y for (_, other), y in tracks.items() if other == net]
        drawing.rect(METAL5, x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15, net)


# CAPACITORS AND RESISTORS

def draw_capacitor(drawing, side, x, y, top_net, bottom_net, facing):
    """A MIM with its plate tabs on the left (facing -1) or right (1); returns the plates' wire ends."""
    drawing.place(f"cmim_{side}", x, y)
    edge = x if facing < 0 else x + side

    # Bottom plate: Metal5 tab, down to Metal4
    drawing.rect(METAL5, edge, y - 0.6, edge + 3.0 * facing, y + 1.8)
    drawing.via("via45", edge + 2.2 * facing, y + 0.6, bottom_net)

    # Top plate: TopMetal1 tab, clear of the bottom plate
    drawing.rect(TOPMETAL1, edge - 2.0 * facing, y + side - 2.0, edge + 6.0 * facing, y + side)
    drawing.via("via4t", edge + 5.0 * facing, y + side - 1.0, top_net)
    return [(bottom_net, edge + 2.2 * facing, y + 0.6), (top_net, edge + 5.0 * facing, y + side - 1.0)]


def capacitor_places(block_right, block_top, column_x, column_y):
    """Each capacitor's corner and the side its tabs face."""
    places = []
    for _, _, _, side, where in CAPACITORS:
        if where == "column":
            places.append((column_x, column_y, -1))
            column_y += side + CAPACITOR_GAP
        else:
            places.append((block_right - side - 6.5, block_top + 1.5, 1))
    return places


def exits_of(ends, tracks):
    """The track by which each capacitor net leaves the rows, the one nearest its plates."""
    exits = {}
    for net, heights in ends.items():
        mean = sum(heights) / len(heights)
        channel = min((index for index, other in tracks if other == net),
                      key=lambda index: abs(tracks[(index, net)] - mean))
        exits[net] = (channel, tracks[(channel, net)])
    return exits


def draw_resistors(drawing, x, y):
    """R1 and R2 between dummies, with the vss ends on top; returns the lower heads."""
    heads = []
    top = y + RESISTOR_LENGTH
    for index, (_, net) in enumerate(RESISTORS):
        left = x + index * RESISTOR_PITCH
        drawing.place(RESISTOR_CELL, left, y)

        # A dummy's lower head goes to vss along its outer side
        if net is None:
            net = "vss"
            side = left - 0.6 if index == 0 else left + RESISTOR_WIDTH + 0.3
            drawing.rect(METAL1, side, y - 0.43, side + 0.3, top + 0.43, net)
            drawing.rect(METAL1, min(side, left + 0.02), y - 0.43, max(side + 0.3, left + 0.98), y - 0.13, net)
        drawing.via("via12", left + RESISTOR_WIDTH / 2, y - 0.28, net)
        heads.append((net, left + RESISTOR_WIDTH / 2, y - 0.28))
    drawing.rect(METAL1, x - 0.6, top + 0.13, x + (len(RESISTORS) - 1) * RESISTOR_PITCH + RESISTOR_WIDTH + 0.6,
                 top + 0.43, "vss")
    return heads


def gate_resistor_legs(x):
    """(name, left edge, driven net, gate net, channel) of each resistor's first leg."""
    legs = []
    for index, channel in enumerate(sorted({item[3] for item in GATE_RESISTORS})):
        column = [item for item in GATE_RESISTORS if item[3] == channel]
        for slot, (name, driven, gate, _) in enumerate(column):
            left = x + (4 * index + 2 * slot) * GATE_RESISTOR_PITCH
            legs.append((name, left, driven, gate, channel))
    return legs


def gate_resistor_heads(x, channel, bottom):
    """Pins of the near heads of the resistors whose heads lie in this channel."""
    pins = []
    for _, left, driven, gate, other in gate_resistor_legs(x):
        if other == channel:
            pins.append((driven, left + GATE_RESISTOR_WIDTH / 2, bottom - 0.28, "up"))
            pins.append((gate, left + GATE_RESISTOR_PITCH + GATE_RESISTOR_WIDTH / 2, bottom - 0.28, "up"))
    return pins


def draw_gate_resistors(drawing, x, channels):
    for name, left, driven, gate, channel in gate_resistor_legs(x):
        bottom = channels[channel][0]
        far = bottom + GATE_RESISTOR_LENGTH + 0.28
        middle = name.lower()
        for leg, net in ((left, driven), (left + GATE_RESISTOR_PITCH, gate)):
            drawing.place(GATE_RESISTOR_CELL, leg, bottom)
            drawing.via("via12", leg + GATE_RESISTOR_WIDTH / 2, bottom - 0.28, net)
        drawing.rect(METAL1, left + 0.02, far - 0.13, left + GATE_RESISTOR_PITCH + GATE_RESISTOR_WIDTH - 0.02,
                     far + 0.13, middle)


# TOP LEVEL

def build(kit_path, out_path):
    pcells.generate(kit_cells(), kit_path)
    kit = {cell.name: cell for cell in gdstk.read_gds(str(kit_path)).cells}
    library = gdstk.Library("cuedrive_core", unit=1e-6, precision=1e-9)
    drawing = Drawing(library, kit)

    # Rows, each above the channel that takes its sources. The gate resistors' heads join the
    # channels of their switches' gates.
    block_right = max(row_length(row) for row in ROWS) - 0.6
    gate_x = block_right + 2.0
    y = 0.0
    channels = []  # (bottom, pins)
    below = []
    for row in ROWS:
        bottom, top, _ = draw_row(Drawing(gdstk.Library(), kit), row, 0.0)
        down = [pin for pin in row.pins if pin[3] == "down"]
        channel_bottom = y
        below += gate_resistor_heads(gate_x, len(channels), channel_bottom)
        y += channel_height(below + down) - bottom
        draw_row(drawing, row, y)
        channels.append((channel_bottom, below + [pin for pin in row.pins if pin[3] == "down"]))
        below = [pin for pin in row.pins if pin[3] == "up"]
        y += top
    channels.append((y, below + gate_resistor_heads(gate_x, len(channels), y)))
    tracks = track_layout(channels)
    spines = place_spines(channels, tracks, 0.0, block_right)
    reach = {}

    # Resistors left of the rows, their lower heads on the tracks of the sinks' channel
    sinks = min(index for index, net in tracks if net == "s7")
    resistor_x = -4.0 - (len(RESISTORS) - 1) * RESISTOR_PITCH - RESISTOR_WIDTH
    for net, x, head_y in draw_resistors(drawing, resistor_x, channels[sinks][0]):
        track_y = tracks[(sinks, net)]
        drawing.rect(METAL2, x - STUB_WIDTH / 2, head_y, x + STUB_WIDTH / 2, track_y, net)
        drawing.via("via23", x, track_y, net)
        reach.setdefault((sinks, net), []).append(x)

    # Capacitors right of the rows and above them, each net on a Metal2 line that meets one of its
    # tracks. The column moves up until no plate's wire runs beside an exit track, where their vias
    # would crowd.
    draw_gate_resistors(drawing, gate_x, channels)
    block_top = channels[-1][0] + channel_height(channels[-1][1])
    cap_nets = sorted({net for _, top_net, bottom_net, _, _ in CAPACITORS for net in (top_net, bottom_net)})
    lines_x = gate_x + 2 * len(GATE_RESISTORS) * GATE_RESISTOR_PITCH + 1.0
    lines = {net: lines_x + index * SPINE_PITCH for index, net in enumerate(cap_nets)}
    cap_x = max(lines.values()) + 7.5
    for step in range(40):
        places = capacitor_places(block_right, block_top, cap_x, 2.0 + 0.5 * step)
        ends = {}
        for (_, top_net, bottom_net, side, _), (x, y, _) in zip(CAPACITORS, places):
            ends.setdefault(bottom_net, []).append(y + 0.6)
            ends.setdefault(top_net, []).append(y + side - 1.0)
        exits = exits_of(ends, tracks)
        if all(abs(end - track_y) >= 0.8 for heights in ends.values() for end in heights
               for _, track_y in exits.values()):
            break
    else:
        raise SystemExit("cuedrive_core: no place for the capacitor column")

    for (_, top_net, bottom_net, side, _), (x, y, facing) in zip(CAPACITORS, places):
        for net, end_x, wire_y in draw_capacitor(drawing, side, x, y, top_net, bottom_net, facing):
            drawing.rect(METAL4, min(end_x, lines[net]) - 0.15, wire_y - 0.15, max(end_x, lines[net]) + 0.15,
                         wire_y + 0.15, net)
            drawing.via("via24", lines[net], wire_y, net, along="x")
    for net, x in lines.items():
        channel, track_y = exits[net]
        reach.setdefault((channel, net), []).append(x)
        drawing.via("via23", x, track_y, net)
        ys = ends[net] + [track_y]
        drawing.rect(METAL2, x - STUB_WIDTH / 2, min(ys) - 0.15, x + STUB_WIDTH / 2, max(ys) + 0.15, net)

    draw_channels(drawing, channels, tracks, spines, reach)

    # Port labels on each port's lowest track
    for net in PORTS:
        channel = min(index for index, other in tracks if other == net)
        x = min(pin[1] for pin in channels[channel][1] if pin[0] == net)
        track_y = tracks[(channel, net)]
        drawing.rect(METAL3_PIN, x - 0.15, track_y - TRACK_WIDTH / 2, x + 0.15, track_y + TRACK_WIDTH / 2)
        drawing.top.add(gdstk.Label(net, (x, track_y), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    errors = drawing.check_shorts()
    if errors:
        for error in errors[:20]:
            print(f"cuedrive_core: {error}", file=sys.stderr)
        raise SystemExit(f"cuedrive_core: {len(errors)} places where wires of two nets meet")

    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out_path))
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"cuedrive_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {out_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the cuedrive core from the kit's PCells.")
    parser.add_argument("--out", default="build/gds/cuedrive_core.gds")
    parser.add_argument("--devices", default="build/gds/cuedrive_core_devices.gds",
                        help="GDS that the kit's PCells are written to")
    args = parser.parse_args(argv)
    build(args.devices, args.out)


if __name__ == "__main__":
    main()
