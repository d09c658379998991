#!/usr/bin/env python3
"""Exposed base-well area of the pnp in a pixel GDS, and the irradiance that gives 2 nA in it."""
import argparse

import klayout.db

NWELL = (64, 20)
PNP_ID = (82, 44)
COVERS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--responsivity", type=float, default=0.4, help="A/W")
    parser.add_argument("--photocurrent", type=float, default=2e-9, help="A")
    args = parser.parse_args()

    layout = klayout.db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    square = layout.dbu ** 2

    def region(layer):
        return klayout.db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    box = top.bbox()
    well = region(NWELL) & region(PNP_ID)
    exposed = well
    print(f"cell {top.name}  outline {box.width() * layout.dbu:.3f} x {box.height() * layout.dbu:.3f} um"
          f"  {box.area() * square:.1f} um2")
    print(f"pnp well {well.area() * square:.3f} um2")
    for name, layer in COVERS.items():
        covered = (well & region(layer)).area() * square
        exposed = exposed - region(layer)
        print(f"  under {name:5} {covered:.3f} um2")
    area = exposed.area() * square
    print(f"exposed {area:.3f} um2")
    if area:
        irradiance = args.photocurrent / (args.responsivity * area * 1e-12)
        print(f"irradiance for {args.photocurrent:g} A at {args.responsivity} A/W: {irradiance:.0f} W/m2")


if __name__ == "__main__":
    main()
