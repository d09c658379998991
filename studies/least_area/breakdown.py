#!/usr/bin/env python3
import argparse
import sys

import klayout.db as db

# each part takes what is left of the tile after the parts above it
PARTS = [
    ("gates", lambda layers: layers["poly"] & layers["diff"]),
    ("sources and drains", lambda layers: layers["diff"] - layers["pnp"]),
    ("rings and taps", lambda layers: layers["tap"]),
    ("pnp well and light window", lambda layers: layers["pnp"]),
    ("ladder", lambda layers: layers["rpm"]),
    ("routing", lambda layers: layers["li"] + layers["met1"] + layers["met2"]),
]

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li": (67, 20), "met1": (68, 20),
    "met2": (69, 20), "rpm": (86, 20), "pnp": (82, 44),
}


class BreakdownError(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise BreakdownError(f"{path}: {error}")
    if not layout.has_cell(top_name):
        raise BreakdownError(f"{path}: no cell named {top_name}")
    top = layout.cell(top_name)
    if top.bbox().empty():
        raise BreakdownError(f"{path}: {top_name} is empty")
    layers = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        layers[name] = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    return layout.dbu, db.Region(top.bbox()), layers


def breakdown(path, top_name):
    dbu, tile, layers = load(path, top_name)
    square = dbu * dbu
    left = tile.dup()
    rows = []
    for name, part in PARTS:
        taken = part(layers) & left
        rows.append((name, taken.area() * square))
        left -= taken
    rows.append(("spacing and empty", left.area() * square))
    return tile.area() * square, rows


def main(arguments):
    parser = argparse.ArgumentParser(prog="breakdown.py", description="where the area of a tile goes")
    parser.add_argument("gds")
    parser.add_argument("top")
    options = parser.parse_args(arguments)
    try:
        total, rows = breakdown(options.gds, options.top)
    except BreakdownError as error:
        print(f"breakdown: {error}")
        return 1
    for name, area in rows:
        print(f"{name:28s} {area:9.2f} um2 {100 * area / total:5.1f} %")
    print(f"{'total':28s} {total:9.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
