#!/usr/bin/env python3
import argparse
import sys

import klayout.db as db

# typed again from the kit's layer table, so that a wrong number in the measurement shows
LAYERS = {
    "Activ": (1, 0),
    "nSD_block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell_block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def boxes(path):
    found = []
    with open(path) as text:
        for number, line in enumerate(text, 1):
            fields = line.split("#")[0].split()
            if not fields:
                continue
            if len(fields) != 5 or fields[0] not in LAYERS:
                raise ValueError(f"{path} line {number} needs a layer name and x1 y1 x2 y2 in um: {line.strip()}")
            found.append((fields[0], *map(float, fields[1:])))
    if not found:
        raise ValueError(f"{path} draws nothing")
    return found


def main():
    parser = argparse.ArgumentParser(description="writes the boxes of a text case as GDS")
    parser.add_argument("case")
    parser.add_argument("gds")
    parser.add_argument("--reversed", action="store_true", help="draw the boxes last to first")
    parser.add_argument("--drop", choices=LAYERS, help="leave out every box of one layer")
    arguments = parser.parse_args()

    drawn = [box for box in boxes(arguments.case) if box[0] != arguments.drop]
    if arguments.reversed:
        drawn.reverse()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, x1, y1, x2, y2 in drawn:
        layer = layout.layer(*LAYERS[name])
        top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
    layout.write(arguments.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
