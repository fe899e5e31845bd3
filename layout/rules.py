#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

# SG13G2 Layout Rules, sections 5.16 (Metal1), 5.17 (Metal2 to Metal5),
# 5.25 (TopMetal2) and 7.2 (latch-up)

# GDS layer and datatype of the kit's layer table
LAYERS = {
    "Activ": (1, 0),
    "nSD_block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell_block": (46, 21),
    "digisub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE_UM = 20.0

# rule, layer, width and parallel run that must both be exceeded, and the space
WIDE_LINE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# the circle for distances is inscribed, so a distance is never read short
CIRCLE_POINTS = 256


class Refused(Exception):
    pass


def load(path, cell_name):
    if not os.path.isfile(path):
        raise Refused(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Refused(f"cannot read {path}: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Refused(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise Refused(f"{path} must have exactly one top cell, not {len(tops)} ({names}); name one with --cell")
        cell = tops[0]
    return layout, cell


def read_layers(layout, cell, absent):
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
        if region.is_empty() and name not in absent:
            raise Refused(f"cell {cell.name} has no shape on {name} ({layer}/{datatype}); "
                          "name a layer that the cell does not draw with --absent")
        if not region.is_empty() and name in absent:
            raise Refused(f"{name} is named absent, but cell {cell.name} has shapes on it")
        found[name] = region
    return found


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def uncovered(area, ties, radius):
    if radius <= 0:
        return area.dup()
    reach = ties.minkowski_sum(circle(radius)).merged()
    return area - reach


def latch_up(layer, grid, extent):
    # derivations as in the kit's deck
    edge_ring = layer["digisub"] - layer["digisub"].sized(-1)
    pwell = extent - layer["PWell_block"] - layer["NWell"] - edge_ring
    n_plus = (layer["Activ"] - (layer["pSD"] + layer["nSD_block"])) & pwell
    ties = (layer["Activ"] & layer["pSD"]) & pwell

    # with no N+ area or no tie the rule has nothing to measure, which points to a wrong layer
    if n_plus.is_empty():
        raise Refused("no N+ area outside a well, so LU.b measures nothing")
    if ties.is_empty():
        raise Refused("no substrate tie, so every N+ area is out of LU.b's reach")
    figures = {"n_plus_areas": n_plus.count(), "substrate_ties": ties.count()}

    # the kit's deck flags only an N+ area that no tie reaches at all, whereas the
    # rule holds for every part of it, so the part beyond reach is measured here
    limit = round(TIE_DISTANCE_UM / grid)
    figures["lu_b_violations"] = n_plus.interacting(uncovered(n_plus, ties, limit)).count()

    # the inscribed circle reaches cos(pi / CIRCLE_POINTS) of its radius, so the bound is widened by that
    box = (n_plus + ties).bbox()
    reach = math.cos(math.pi / CIRCLE_POINTS)
    high = math.ceil(math.hypot(box.width(), box.height()) / reach) + 1

    # smallest radius that covers every part, to one grid step
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(n_plus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    figures["lu_b_worst_um"] = high * grid
    return figures


def wide_lines(layer, grid):
    figures = {}
    for rule, name, width, run, space in WIDE_LINE_RULES:
        metal = layer[name]
        if name == "TopMetal2":
            wide = metal - layer["IND"]
        else:
            wide = metal
        half = round(width / 2 / grid)
        wide = wide.sized(-half).sized(half)

        # shielding stays off, because two wide lines side by side shield each other
        # through their coincident edges and the pair would be lost
        pairs = metal.separation_check(wide, round(space / grid), shielded=False,
                                       min_projection=round(run / grid) + 1)
        markers = pairs.polygons().merged()
        figures[rule.lower().replace(".", "_") + "_violations"] = markers.count()
    figures["wide_line_violations"] = sum(figures.values())
    return figures


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure, by default the only top cell")
    parser.add_argument("--absent", action="append", default=[], metavar="LAYER[,LAYER]",
                        help="layers that the cell does not draw; every other layer read must hold shapes")
    arguments = parser.parse_args()
    absent = {name for names in arguments.absent for name in names.split(",") if name}
    unknown = sorted(absent - LAYERS.keys())
    if unknown:
        print(f"rules: --absent names {', '.join(unknown)}, not a layer that the rules read "
              f"({', '.join(LAYERS)})", file=sys.stderr)
        return 1

    # every figure is worked out before the first is printed, so a refusal leaves none
    try:
        layout, cell = load(arguments.gds, arguments.cell)
        layer = read_layers(layout, cell, absent)
        figures = latch_up(layer, layout.dbu, db.Region(cell.bbox()))
        figures.update(wide_lines(layer, layout.dbu))
    except Refused as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, float):
            value = f"{value:.3f}"
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
