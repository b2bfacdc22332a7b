#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# KIT LAYERS, from SG13G2 Layout Rules, Section 2
LAYERS = {
    "activ": (1, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "nwell": (31, 0),
    "pwell": (46, 0),
    "pwell_block": (46, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# RULE TABLE, lengths in um
TIE_RANGE = 20.0  # LU.b
WIDE_SPACING = [
    # layer, line wider than, parallel run above, minimum space
    ("metal1", 0.30, 1.0, 0.22),  # M1.e
    ("metal1", 10.0, 10.0, 0.60),  # M1.f
    ("metal2", 0.39, 1.0, 0.24),  # Mn.e
    ("metal2", 10.0, 10.0, 0.60),  # Mn.f
    ("metal3", 0.39, 1.0, 0.24),
    ("metal3", 10.0, 10.0, 0.60),
    ("metal4", 0.39, 1.0, 0.24),
    ("metal4", 10.0, 10.0, 0.60),
    ("metal5", 0.39, 1.0, 0.24),
    ("metal5", 10.0, 10.0, 0.60),
    ("topmetal2", 5.0, 50.0, 5.00),  # TM2.bR, which the kit does not check inside IND
]

CIRCLE_POINTS = 128
DISTANCE_RESOLUTION = 0.005  # um
GDS_HEADER = b"\x00\x06\x00\x02"


class RulesError(Exception):
    pass


# INPUT

def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no such file: {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RulesError(f"not a GDS file: {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"unreadable GDS {path}: {error}") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RulesError(f"no cell {top_name} in {path}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RulesError(f"{path} has {len(tops)} top cells, name one with --top")
        top = tops[0]

    top.flatten(True)
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(layout, length):
    return int(round(length / layout.dbu))


# LATCH-UP, LU.b

def in_pwell(shapes, layers):
    # PWell is NOT (NWell OR PWell:block) OR PWell:drawing (SG13G2 Layout Rules, Section 4.2).
    outside = shapes - layers["nwell"] - layers["pwell_block"]
    return outside + (shapes & layers["pwell"])


def circle(radius):
    # The polygon is inscribed, so its reach falls short of the radius by up to 0.03 %
    # and a distance reads long by as much, never short.
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(i * step)), round(radius * math.sin(i * step)))
                       for i in range(CIRCLE_POINTS)])


def beyond(nplus, ties, reach):
    if reach <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(circle(reach))


def worst_distance(nplus, ties, resolution):
    if nplus.is_empty():
        return 0
    if ties.is_empty():
        return math.inf

    box = (nplus + ties).bbox()
    low, high = 0, 2 * math.ceil(math.hypot(box.width(), box.height())) + resolution
    while high - low > resolution:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(layout, top):
    names = ("activ", "psd", "nsd_block", "nwell", "pwell", "pwell_block")
    layers = {name: region(layout, top, name) for name in names}
    # nSD:drawing is left out of N+, since the kit allows it only where it matches pSD, over rhigh.
    nplus = in_pwell(layers["activ"] - layers["psd"] - layers["nsd_block"], layers)
    ties = in_pwell(layers["activ"] & layers["psd"], layers)

    far = beyond(nplus, ties, to_dbu(layout, TIE_RANGE))
    worst = worst_distance(nplus, ties, to_dbu(layout, DISTANCE_RESOLUTION))
    area = layout.dbu ** 2
    return {
        "lub_nplus_um2": nplus.area() * area,
        "lub_ties": ties.count(),
        "lub_far_um2": far.area() * area,
        "lub_worst_um": worst * layout.dbu,
    }


# WIDE-METAL SPACING

def spacing_markers(layout, metal, width, run, space):
    half = to_dbu(layout, width) // 2
    wide = metal.sized(-half).sized(half)

    # Shielding stays off because the wide part lies inside its own metal, which would shield
    # every edge. A space seen through another line is no extra count, since its marker
    # overlaps the marker of the nearer space.
    pairs = wide.separation_check(metal, to_dbu(layout, space), False, db.Metrics.Projection, None,
                                  to_dbu(layout, run) + 1, None, False)
    return pairs.polygons()


def wide_spacing(layout, top):
    counts = {}
    for name in dict.fromkeys(row[0] for row in WIDE_SPACING):
        metal = region(layout, top, name)
        markers = db.Region()
        for layer, width, run, space in WIDE_SPACING:
            if layer == name:
                markers += spacing_markers(layout, metal, width, run, space)

        # One space can be flagged from both lines and by both tiers, so overlapping markers count once.
        counts[f"wide_space_{name}"] = markers.merged().count()
    counts["wide_space_violations"] = sum(counts.values())
    return counts


def check_netlist(path, cell):
    """The drawn top cell must be the netlist's subcircuit, so the figures belong to that block."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RulesError(f"cannot read netlist {path}: {error.strerror}") from None
    names = {line.split()[1] for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if cell not in names:
        raise RulesError(f"netlist {path} defines no subcircuit {cell}")


# OUTPUT

def number(value):
    if isinstance(value, int) or math.isinf(value):
        return str(value)
    return f"{value:.3f}".rstrip("0").rstrip(".")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, by default the file's only top cell")
    parser.add_argument("--netlist", help="a SPICE netlist that must define the top cell as a subcircuit")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
        if args.netlist:
            check_netlist(args.netlist, top.name)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    figures = latchup(layout, top)
    figures.update(wide_spacing(layout, top))
    for name, value in figures.items():
        print(f"{name} = {number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
