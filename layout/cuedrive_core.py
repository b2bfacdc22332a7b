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
REFRESH_GAP = 3.0
CS_MARGIN = 2.1  # from Cs's MIM edge to the devices on either side
SWITCH_GAP = 3.0  # keeps a plate's stub away from the next switch's gate stub
INVERTER_GAP = 5.0  # the phase inputs kick both plates of Cs alike, so they keep well away
SWITCH_JOG = 2.0

PORTS = "vdd vss inp inn out vbp vbpc vbnc vbn vbo phshare phpre".split()

# The loop's phase margin is most sensitive to the capacitance on the output stage's gates, so
# their tracks keep a free slot on each side.
# The refresh switches' gates sit behind 300 kOhm, so an edge on a neighbouring track moves them
# too. They keep a free slot on each side as well.
SPACED_NETS = {"v1", "g10", "gsn", "gsp", "gpn", "gpp"}
GATE_NETS = {"gsn", "gsp", "gpn", "gpp"}

# Every 3.3 V refresh edge that couples into V1, g10 or the plates of Cs kicks out. The plates
# take the lowest tracks of their channels, so that a switch's drain stub stays short beside its
# gate stub, then a supply track as a shield, then the refresh nets, each pair's together.
PLATE_NETS = ["csg", "csv"]
SHIELD_NETS = {"vss", "vdd"}
REFRESH_ORDER = ["gsn", "phshare", "shareb", "gsp", "gpn", "phpre", "preb", "gpp"]
QUIET_NETS = {"v1", "g10"}

# Band capacitors' tabs, as a share of each capacitor's side from its left edge, near the pins of
# their nets
BAND_TABS = {("CC1", "s8"): 0.55, ("CC1", "out"): 0.9, ("CB", "v1"): 0.133, ("CB", "g10"): 0.533}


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
    space: float = 0.0  # extra room before the device
    jog: float = 0.0  # drain pin moved right along its bar, away from the gate's
    opens: bool = False  # first refresh device of its row, placed beyond Cs
    lifted: bool = False  # top aligned with the row's tallest device, so gate and drain stubs stay short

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


# The clamp diodes open the top row, so that V1 and r1 stay out of the refresh devices' reach
# below it, and the pseudo-resistors' midpoints close it.
# The refresh devices close each of the two rows that hold them, beyond Cs, which stands in the gap
# between them and the amplifier. The switches face Cs and the inverters follow, so that the gate
# and phase nets run away from Cs to the gate resistors at the far end. Each switch has its source
# on V1, rt, g10 or vbo, so that those nodes leave the row on the side away from the gates and
# plates, and the refresh devices are lifted to the row's top, so that only supplies, V1, rt, g10
# and vbo run the long way down.
ROWS = [
    Row("n", [
        dummy("n", 6, 1, "vss"),
        Mos("M7", "n", 48, 1, 8, "f1", "vbn", "s7"),
        Mos("M8", "n", 48, 1, 8, "f2", "vbn", "s8"),
        dummy("n", 6, 1, "vss"),
        Mos("M5", "n", 8, 1, 2, "x3", "vbnc", "f1"),
        Mos("M6", "n", 8, 1, 2, "v1", "vbnc", "f2"),
        Mos("MTC", "n", 1, 0.5, 1, "rt", "rt", "rtc"),
        Mos("MT10", "n", 1, 0.5, 1, "rtc", "vbo", "vss"),
        Mos("MCN", "n", 4, 0.5, 1, "r1", "vbo", "vss"),
        Mos("M10", "n", 16, 0.5, 4, "out", "g10", "vss"),
        Mos("SG10", "n", 0.3, 0.45, 1, "csg", "gsn", "g10", jog=SWITCH_JOG, lifted=True, opens=True),
        Mos("SBO", "n", 0.3, 0.45, 1, "csg", "gpn", "vbo", space=SWITCH_GAP, jog=SWITCH_JOG, lifted=True),
        Mos("IPN", "n", 0.3, 0.45, 1, "preb", "phpre", "vss", space=INVERTER_GAP, lifted=True),
        Mos("ISN", "n", 0.3, 0.45, 1, "shareb", "phshare", "vss", lifted=True),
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
        Mos("MT9", "p", 3, 0.5, 1, "rt", "rt", "vdd"),
        Mos("M9R", "p", 5, 0.5, 1, "r1", "r1", "vdd"),
        Mos("M9", "p", 35, 0.5, 7, "out", "v1", "vdd"),
        Mos("SV1", "p", 0.3, 0.55, 1, "csv", "gsp", "v1", jog=SWITCH_JOG, lifted=True, opens=True),
        Mos("SRT", "p", 0.3, 0.55, 1, "csv", "gpp", "rt", space=SWITCH_GAP, jog=SWITCH_JOG, lifted=True),
        Mos("IPP", "p", 0.6, 0.4, 1, "preb", "phpre", "vdd", space=INVERTER_GAP, lifted=True),
        Mos("ISP", "p", 0.6, 0.4, 1, "shareb", "phshare", "vdd", lifted=True),
    ], tie="vdd"),
    Row("p", [
        Mos("MCU", "p", 2, 1, 1, "r1", "r1", "v1", tap=True),
        Mos("MCL", "p", 2, 1, 1, "v1", "v1", "r1", tap=True),
        Mos("MR6", "p", 0.5, 2, 1, "pr4", "pr4", "g10", tap=True),
        Mos("MR5", "p", 0.5, 2, 1, "pr3", "pr3", "pr4", tap=True),
        Mos("MR4", "p", 0.5, 2, 1, "vbo", "vbo", "pr3", tap=True),
        Mos("MR3", "p", 0.5, 2, 1, "pr2", "pr2", "vbo", tap=True),
        Mos("MR2", "p", 0.5, 2, 1, "pr1", "pr1", "pr2", tap=True),
        Mos("MR1", "p", 0.5, 2, 1, "g10", "g10", "pr1", tap=True),
    ], gap=WELL_GAP),
]

# Cc and Cb lie in a band below the rows, over R1 and R2, with Cp1 under Cb. Cs stands beside the
# refresh switches. Name, top plate, bottom plate, side in um, and place.
CAPACITORS = [
    ("CC1", "out", "s8", 40, "band"),
    ("CB", "v1", "g10", 30, "band"),
    ("CP1", "vdd", "v1", 10, "under_cb"),
    ("CS", "csg", "csv", 14, "refresh"),
]
TAB_ROOM = 2.6  # from a band capacitor's top edge to the rows' first channel

RESISTOR_WIDTH = 1
RESISTOR_LENGTH = 76
RESISTOR_PITCH = 2.4
RESISTOR_STAGGER = 0.8  # each strip's heads clear the stub of the strip below
RESISTOR_CELL = f"rppd_w{RESISTOR_WIDTH}_l{RESISTOR_LENGTH}"
RESISTORS = [("dummy", None), ("R1", "s7"), ("R2", "s8"), ("dummy", None)]  # left head's net

# Refresh gate resistors right of Cs, hanging from the channel of their switch's gate. Each is two
# rhigh legs joined at their far ends, so both heads lie in that channel and the gate net needs no
# spine. Name, driven head, gate head and channel.
GATE_RESISTOR_WIDTH = 0.5
GATE_RESISTOR_LENGTH = 50  # each leg
GATE_RESISTOR_CELL = f"rhigh_w{GATE_RESISTOR_WIDTH:g}_l{GATE_RESISTOR_LENGTH}".replace(".", "p")
GATE_RESISTORS = [("RSN", "phshare", "gsn", 1), ("RPN", "phpre", "gpn", 1),
                  ("RSP", "shareb", "gsp", 3), ("RPP", "preb", "gpp", 3)]
GATE_RESISTOR_PITCH = 1.4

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
        width += device.space + device.ng * (device.l + 0.38) + 0.30 + row.gap
        if device.tap:
            width += TAP_GAP + 1.0
    return width - row.gap + 1.6


def align_refresh(side):
    """Start both rows' refresh devices at one x, with room for Cs of this side before them."""
    natural = []
    for row in ROWS:
        for device in row.devices:
            if device.opens:
                device.space = 0.0
    # Cs stands beside the rows from the switches' up to the pair's; the top row may reach past it
    main_end = 0.0
    for row in ROWS[:3]:
        for device, left, right in device_spans(row):
            if device.opens:
                natural.append((device, left))
                break
            main_end = max(main_end, right)
    start = main_end + CS_MARGIN + side + 2 * CS_MARGIN
    for device, left in natural:
        device.space = start - left
    return main_end, start


def device_spans(row):
    """(device, left, right) of each device along its row."""
    spans = []
    x = 0.0
    for device in row.devices:
        x += device.space
        width = device.ng * (device.l + 0.38) + 0.30 + (TAP_GAP + 1.0 if device.tap else 0.0)
        spans.append((device, x, x + width))
        x += width + row.gap
    return spans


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
    drain_x = x + (drains[0][0] + drains[0][2]) / 2 + device.jog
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


def draw_tie(drawing, kind, y, length, net, pins, direction, pin_x=None):
    drawing.place(tie_strip(kind, length), -0.6, y)
    pin_x = length - 1.1 if pin_x is None else pin_x
    drawing.rect(METAL1, -0.37, y + 0.03, length - 0.83, y + 0.97, net)
    drawing.via("via12" if direction == "up" else "via14", pin_x, y + 0.5, net)
    pins.append((net, pin_x, y + 0.5, direction))


def draw_row(drawing, row, y):
    """The row with its active bottoms at y; returns its bottom, top and right edge."""
    row.pins = []
    x = 0.0
    heights = []
    oxide = []
    tallest = max(union(*boxes(drawing.kit[device.cell], ACTIV))[3] for device in row.devices)
    for device in row.devices:
        x += device.space
        lift = tallest - union(*boxes(drawing.kit[device.cell], ACTIV))[3] if device.lifted else 0.0
        width, height = draw_mos(drawing, device, x, y + lift, row.pins)
        layer = THICKGATEOX if row.kind == "n" else NWELL
        oxide += [(x + b[0], y + lift + b[1], x + b[2], y + lift + b[3])
                  for b in boxes(drawing.kit[device.cell], layer)]
        heights.append(height + lift)
        x += width + row.gap
    right = x - row.gap
    bottom = y + SOURCE_BAR[0] - 0.3
    top = y + max(heights) + DRAIN_BAR + BAR + 0.3
    if not row.tie:
        return bottom, top, right

    # Tap strips, and one well and thick oxide over the group. A row with refresh devices takes its
    # tie in the gap before them.
    spaced = [left for device, left, _ in device_spans(row) if device.space >= REFRESH_GAP]
    gap_x = spaced[0] - REFRESH_GAP / 2 - 0.6 if spaced else None
    length = row_length(row)
    if abs(right + 1.6 - length) > 0.01:
        raise SystemExit(f"cuedrive_core: a row is {right:.2f} um long, its tap strip {length:.2f} um")
    strip = y + max(heights) + TIE_CLEAR
    if row.kind == "n":
        bottom = y + SOURCE_BAR[0] - TIE_CLEAR
        draw_tie(drawing, "ptap", bottom, length, row.tie, row.pins, "down", gap_x)
        bottom -= 0.3
    draw_tie(drawing, "ptap" if row.kind == "n" else "ntap", strip, length, row.tie, row.pins, "up", gap_x)
    top = strip + 1.3
    area = union(*oxide)
    drawing.rect(THICKGATEOX, *area)
    if row.kind == "p":
        drawing.rect(NWELL, min(area[0], -0.84), area[1], max(area[2], length - 0.36), strip + 1.24)
    return bottom, top, right


# CHANNELS, TRACKS AND SPINES

def track_rank(net):
    if net in PLATE_NETS:
        return 0, 0, 0, net
    if net in SHIELD_NETS:
        return 1, 0, 0, net
    refresh = REFRESH_ORDER.index(net) if net in REFRESH_ORDER else len(REFRESH_ORDER)
    return 2, refresh, net in QUIET_NETS, net


def spans_of(channels, spines, reach):
    """Each track's extent along x, as {(channel, net): (left, right)}."""
    spans = {}
    for index, (_, pins) in enumerate(channels):
        for net, x, _, _ in pins:
            spans.setdefault((index, net), []).append(x)
    for (index, net), xs in spans.items():
        if net in spines:
            xs.append(spines[net])
        xs += reach.get((index, net), [])
        xs.append(min(xs) + 0.6)  # Mn.d
    return {key: (min(xs) - 0.15, max(xs) + 0.15) for key, xs in spans.items()}


def slots(spans):
    """A slot for each net of one channel, {net: (left, right)}, lowest first in rank order.

    Tracks that do not overlap along x share a slot, and a spaced net keeps the slots beside it
    free over its extent.
    """
    def overlap(a, b, clearance):
        return a[0] < b[1] + clearance and b[0] < a[1] + clearance

    # No other track shares a plate's slot near it
    spans = {net: (span[0] - 3.0, span[1] + 3.0) if net in PLATE_NETS else span for net, span in spans.items()}
    order = {}
    for net in sorted(spans, key=track_rank):
        slot = 0
        while True:
            clash = False
            for other, other_slot in order.items():
                spaced = net in SPACED_NETS or other in SPACED_NETS
                if other_slot == slot and overlap(spans[net], spans[other], 0.8):
                    clash = True
                elif spaced and abs(other_slot - slot) == 1 and overlap(spans[net], spans[other], 0.4):
                    clash = True
            if not clash:
                break
            slot += 1
        order[net] = slot
    return order, max(order.values(), default=-1) + 1


def channel_height(count):
    return max(CHANNEL_MIN, 2 * CHANNEL_MARGIN + max(count - 1, 0) * TRACK_PITCH)


def place_spines(channels, tracks, span, everywhere=()):
    """A Metal5 spine for each net with tracks in two channels or more, near the net's pins and
    within span(net).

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
        left, right = span(net)
        middle = min(max(xs[len(xs) // 2], left), right)
        candidates = sorted((round(left + 0.1 * step, 2) for step in range(int((right - left) / 0.1) + 1)),
                            key=lambda x: abs(x - middle))
        # A spine in everywhere keeps clear of the Metal4 stubs of every channel, which the lifted
        # refresh devices' sources run down
        crossed = range(len(channels)) if net in everywhere else nets[net]
        for x in candidates:
            if (all(abs(x - other) >= SPINE_PITCH for other in spines.values())
                    and all(abs(x - stub) >= 0.7 for index in crossed for stub in stubs[index])):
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


def draw_shields(drawing, tracks, spans):
    """Supply wires in the free slots beside each refresh gate track, each tied to the channel's
    supply track by a Metal2 jumper where no other Metal2 runs.

    A gate sits behind 300 kOhm, so any track beside it, its own driver's included, moves its edge.
    """
    for (index, net), track_y in tracks.items():
        if net not in GATE_NETS:
            continue
        supply = next(other for other in ("vss", "vdd") if (index, other) in tracks)
        supply_y = tracks[(index, supply)]
        left, right = spans[(index, net)]
        supply_left, supply_right = spans[(index, supply)]
        for side in (-1, 1):
            wire_y = track_y + side * TRACK_PITCH
            if abs(wire_y - supply_y) < 0.01 or any(abs(other - wire_y) < 0.01 for (other_index, _), other in
                                                   tracks.items() if other_index == index and
                                                   overlaps(spans[(other_index, _)], (left, right))):
                continue
            low, high = sorted((wire_y, supply_y))
            busy = [box for layer, box, _ in drawing.wires if layer == METAL2 and box[1] < high + 0.5
                    and box[3] > low - 0.5]
            for step in range(int((right - left) / 0.1)):
                x = left + 0.4 + 0.1 * step
                if x > min(right, supply_right) - 0.4 or x < supply_left + 0.4:
                    continue
                if all(x + 0.15 + 0.3 < box[0] or x - 0.15 - 0.3 > box[2] for box in busy):
                    break
            else:
                raise SystemExit(f"cuedrive_core: no room for the jumper of the shield beside {net}")
            drawing.rect(METAL3, left, wire_y - TRACK_WIDTH / 2, right, wire_y + TRACK_WIDTH / 2, supply)
            drawing.via("via23", x, wire_y, supply)
            drawing.via("via23", x, supply_y, supply)
            drawing.rect(METAL2, x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, high, supply)


def overlaps(a, b):
    return a[0] < b[1] + 0.4 and b[0] < a[1] + 0.4


# CAPACITORS AND RESISTORS

def place_capacitor(drawing, name, x, y):
    side = next(item[3] for item in CAPACITORS if item[0] == name)
    drawing.place(f"cmim_{side}", x, y)
    return side


def bottom_tab(drawing, x, edge, net, direction):
    """Metal5 tab of the bottom plate beyond the plate's edge at edge, up or down; returns its via."""
    sign = 1 if direction == "up" else -1
    drawing.rect(METAL5, x - 0.6, edge - 0.6 * sign, x + 0.6, edge + 2.0 * sign)
    drawing.via("via45", x, edge + 1.5 * sign, net)
    return x, edge + 1.5 * sign


def top_tab(drawing, x, edge, net, direction):
    """TopMetal1 tab of the top plate from 2 um inside the edge at edge to 2.7 um beyond it."""
    sign = 1 if direction == "up" else -1
    drawing.rect(TOPMETAL1, x - 1.0, edge - 2.0 * sign, x + 1.0, edge + 2.7 * sign)
    drawing.via("via4t", x, edge + 1.8 * sign, net)
    return x, edge + 1.8 * sign


def draw_band(drawing, top, tabs):
    """Cc and Cb with their tops at top and their tabs up, Cp1 under Cb with its tabs on the right.

    tabs gives the x of each plate's tab; returns the pins below the first channel, on Metal2.
    """
    pins = []
    x = 0.0
    for name, top_net, bottom_net, _, where in CAPACITORS:
        if where != "band":
            continue
        side = next(item[3] for item in CAPACITORS if item[0] == name)
        place_capacitor(drawing, name, x, top - side)
        for net, tab in ((bottom_net, bottom_tab), (top_net, top_tab)):
            tab_x, tab_y = tab(drawing, x + round(tabs[(name, net)] * side, 1), top, net, "up")
            drawing.via("via24", tab_x, tab_y, net)
            pins.append((net, tab_x, tab_y, "up"))
        if name == "CB":
            cb_x, cb_side = x, side
        x += side + CAPACITOR_GAP

    # Cp1 right-aligned under Cb; its plates rise on Metal2 lines past Cb's edge
    name, top_net, bottom_net, side, _ = next(item for item in CAPACITORS if item[4] == "under_cb")
    cp_x = cb_x + cb_side - side
    cp_y = top - cb_side - CAPACITOR_GAP - side
    place_capacitor(drawing, name, cp_x, cp_y)
    edge = cp_x + side
    drawing.rect(METAL5, edge, cp_y - 0.6, edge + 2.0, cp_y + 1.8)
    drawing.via("via45", edge + 1.5, cp_y + 0.6, bottom_net)
    drawing.rect(TOPMETAL1, edge - 2.0, cp_y + side - 2.0, edge + 3.3, cp_y + side)
    drawing.via("via4t", edge + 2.4, cp_y + side - 1.0, top_net)
    for net, line_x, line_y in ((bottom_net, edge + 1.5, cp_y + 0.6), (top_net, edge + 2.4, cp_y + side - 1.0)):
        drawing.via("via24", line_x, line_y, net)
        pin_y = top + 1.8
        drawing.rect(METAL2, line_x - STUB_WIDTH / 2, line_y, line_x + STUB_WIDTH / 2, pin_y, net)
        pins.append((net, line_x, pin_y, "up"))
    return pins, cp_y - 0.6


def draw_resistors(drawing, x, y):
    """R1 and R2 between dummies as strips along x from x, the lowest at y; returns their head pins.

    The right heads join on a Metal1 bar to vss, and each left head rises on its own Metal2 stub.
    """
    pins = []
    bar_x = x + (len(RESISTORS) - 1) * RESISTOR_STAGGER + RESISTOR_LENGTH + 0.9
    for index, (_, net) in enumerate(RESISTORS):
        left = x + index * RESISTOR_STAGGER
        strip = y + index * RESISTOR_PITCH
        drawing.top.add(gdstk.Reference(drawing.kit[RESISTOR_CELL], (left, strip + RESISTOR_WIDTH),
                                        rotation=-1.5707963267948966))
        if RESISTOR_CELL not in drawing.used:
            drawing.library.add(drawing.kit[RESISTOR_CELL])
            drawing.used.add(RESISTOR_CELL)
        middle = strip + RESISTOR_WIDTH / 2
        drawing.via("via12", left - 0.28, middle, net or "vss", along="x")
        pins.append((net or "vss", left - 0.28, middle, "up"))
        drawing.rect(METAL1, left + RESISTOR_LENGTH + 0.13, middle - 0.15, bar_x + 0.3, middle + 0.15, "vss")
    drawing.rect(METAL1, bar_x, y + RESISTOR_WIDTH / 2 - 0.15, bar_x + 0.3,
                 y + (len(RESISTORS) - 1) * RESISTOR_PITCH + RESISTOR_WIDTH / 2 + 0.15, "vss")
    drawing.via("via12", bar_x + 0.15, y + RESISTOR_WIDTH / 2, "vss")
    pins.append(("vss", bar_x + 0.15, y + RESISTOR_WIDTH / 2, "up"))
    return pins


def gate_resistor_legs(x):
    """(name, left edge, driven net, gate net, channel) of each resistor's first leg."""
    legs = []
    # The PMOS gates' channel lies higher, so their resistors stand nearer and the two gates of a
    # pair get about the same length of track
    for index, channel in enumerate(sorted({item[3] for item in GATE_RESISTORS}, reverse=True)):
        column = [item for item in GATE_RESISTORS if item[3] == channel]
        for slot, (name, driven, gate, _) in enumerate(column):
            left = x + (4 * index + 2 * slot) * GATE_RESISTOR_PITCH
            legs.append((name, left, driven, gate, channel))
    return legs


def gate_resistor_heads(x, channel, bottom):
    """Pins of the heads of the resistors that hang from this channel."""
    pins = []
    for _, left, driven, gate, other in gate_resistor_legs(x):
        if other == channel:
            pins.append((driven, left + GATE_RESISTOR_WIDTH / 2, bottom - 0.28, "up"))
            pins.append((gate, left + GATE_RESISTOR_PITCH + GATE_RESISTOR_WIDTH / 2, bottom - 0.28, "up"))
    return pins


def draw_gate_resistors(drawing, x, channels):
    """Each pair of legs hangs from its channel, heads up, joined at the lower end."""
    for name, left, driven, gate, channel in gate_resistor_legs(x):
        head = channels[channel][0] - 0.28
        cell_y = head - GATE_RESISTOR_LENGTH - 0.28
        far = cell_y - 0.28
        for leg, net in ((left, driven), (left + GATE_RESISTOR_PITCH, gate)):
            drawing.place(GATE_RESISTOR_CELL, leg, cell_y)
            drawing.via("via12", leg + GATE_RESISTOR_WIDTH / 2, head, net)
        drawing.rect(METAL1, left + 0.02, far - 0.13, left + GATE_RESISTOR_PITCH + GATE_RESISTOR_WIDTH - 0.02,
                     far + 0.13, name.lower())


# TOP LEVEL

def build(kit_path, out_path):
    cs_side = next(item[3] for item in CAPACITORS if item[4] == "refresh")
    main_right, refresh_left = align_refresh(cs_side)
    pcells.generate(kit_cells(), kit_path)
    kit = {cell.name: cell for cell in gdstk.read_gds(str(kit_path)).cells}
    library = gdstk.Library("cuedrive_core", unit=1e-6, precision=1e-9)
    drawing = Drawing(library, kit)

    # Sizes of the rows, and the places beside them
    shapes = []
    for row in ROWS:
        shapes.append(draw_row(Drawing(gdstk.Library(), kit), row, 0.0))
    block_right = max(row_length(row) for row in ROWS) - 0.6
    cs_name, cs_top_net, cs_bottom_net, cs_side, _ = next(item for item in CAPACITORS if item[4] == "refresh")
    cs_x = main_right + CS_MARGIN
    cs_tab_x = cs_x + cs_side - 1.5
    band_right = sum(item[3] + CAPACITOR_GAP for item in CAPACITORS if item[4] == "band") - CAPACITOR_GAP
    gate_x = max(block_right + 2.5, band_right + 6.6)

    # Band below the rows, R1 and R2 under its capacitors
    band_top = -TAB_ROOM
    band_pins, band_bottom = draw_band(drawing, band_top, BAND_TABS)
    resistor_pins = draw_resistors(drawing, -2.6, band_bottom + 0.5)

    # Pins of each channel along x. The gate resistors' heads and Cs's tabs join the channels of
    # the switches' gates and plates.
    channels = []
    below = band_pins + resistor_pins
    for index, row in enumerate(ROWS):
        extra = gate_resistor_heads(gate_x, index, 0.0)
        if index == 1:
            extra.append((cs_top_net, cs_tab_x, 0.0, "down"))
        if index == 3:
            extra.append((cs_bottom_net, cs_tab_x, 0.0, "up"))
        channels.append([0.0, below + extra + [pin for pin in row.pins if pin[3] == "down"]])
        below = [pin for pin in row.pins if pin[3] == "up"]
    channels.append([0.0, below])

    # Spines of the refresh nets stay over the refresh devices, the others over the amplifier. Over
    # the refresh devices a supply track runs between the refresh nets and the plates.
    refresh_nets = set(REFRESH_ORDER)
    tracked = {(index, pin[0]): True for index, (_, pins) in enumerate(channels) for pin in pins}
    # The refresh spines keep beyond the switches, off the plates' tracks
    inverters = min(left for row in ROWS for device, left, _ in device_spans(row) if device.space == INVERTER_GAP)
    spines = place_spines(channels, tracked, lambda net: (inverters - 1.0, gate_x - 1.0) if net in refresh_nets
                          else (0.0, cs_x - 2.0), refresh_nets)
    reach = {}
    for index, net in ((1, "vss"), (3, "vdd")):
        if (index, net) in tracked:
            reach.setdefault((index, net), []).extend([refresh_left - 0.5, gate_x + 4 * GATE_RESISTOR_PITCH + 1.0])
    spans = spans_of(channels, spines, reach)
    order = [slots({net: span for (index, net), span in spans.items() if index == channel})
             for channel in range(len(channels))]

    # Rows, each above the channel that takes its sources
    y = 0.0
    final = []
    below = band_pins + resistor_pins
    for index, (row, (bottom, top, _)) in enumerate(zip(ROWS, shapes)):
        channel_bottom = y
        y += channel_height(order[index][1]) - bottom
        draw_row(drawing, row, y)
        extra = gate_resistor_heads(gate_x, index, channel_bottom)
        final.append([channel_bottom, below + extra + [pin for pin in row.pins if pin[3] == "down"]])
        below = [pin for pin in row.pins if pin[3] == "up"]
        y += top
    final.append([y, below])
    channels = final
    tracks = {(index, net): channels[index][0] + CHANNEL_MARGIN + slot * TRACK_PITCH
              for index, (found, _) in enumerate(order) for net, slot in found.items()}

    # Cs between the two switch channels, its tabs at its left corners
    low = max(track_y for (index, _), track_y in tracks.items() if index == 1) + 0.5
    high = channels[3][0]
    cs_y = low + 2.4
    if cs_y + cs_side + 1.5 + 0.5 > high + CHANNEL_MARGIN - 0.2:
        raise SystemExit(f"cuedrive_core: Cs does not fit between its channels ({high - low:.2f} um)")
    place_capacitor(drawing, cs_name, cs_x, cs_y)
    _, top_pin = top_tab(drawing, cs_tab_x, cs_y, cs_top_net, "down")
    _, bottom_pin = bottom_tab(drawing, cs_tab_x, cs_y + cs_side, cs_bottom_net, "up")
    drawing.via("via24", cs_tab_x, bottom_pin, cs_bottom_net)
    channels[1][1].append((cs_top_net, cs_tab_x, top_pin, "down"))
    channels[3][1].append((cs_bottom_net, cs_tab_x, bottom_pin, "up"))

    draw_gate_resistors(drawing, gate_x, channels)
    draw_channels(drawing, channels, tracks, spines, reach)
    draw_shields(drawing, tracks, spans_of(channels, spines, reach))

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
    print(f"cuedrive_core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2, {out_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the cuedrive core from the kit's PCells.")
    parser.add_argument("--out", default="build/gds/cuedrive_core.gds")
    parser.add_argument("--devices", default="build/gds/cuedrive_core_devices.gds",
                        help="GDS that the kit's PCells are written to")
    args = parser.parse_args(argv)
    build(args.devices, args.out)


if __name__ == "__main__":
    main()
