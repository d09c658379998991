import argparse
import math
import os
import sys
import tomllib

import klayout.db as db

from gds_input import InputError, read_top

NWELL = (64, 20)
PNP_ID = (82, 44)
DIFF = (65, 20)
TAP = (65, 44)

# drawn li and metal, the fill that a fill run adds on the same layers, and the mim plates
COVERS = {
    "li1": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "met4": (71, 20),
    "met5": (72, 20),
    "li1 fill": (56, 28),
    "met1 fill": (36, 28),
    "met2 fill": (41, 28),
    "met3 fill": (34, 28),
    "met4 fill": (51, 28),
    "met5 fill": (59, 28),
    "capm": (89, 44),
    "cap2m": (97, 44),
    "rdl": (74, 20),
}

METAL_BLOCKS = {
    "FILLOBSM1": (62, 24),
    "FILLOBSM2": (105, 52),
    "FILLOBSM3": (107, 24),
    "FILLOBSM4": (112, 4),
    "FILLOBSM5": (117, 4),
}

# Magic writes these two back without the diffusion and tap they lie on, and the generator
# keeps the poly block off them, so diffusion and tap count as covered
ACTIVE_BLOCKS = {
    "FILLOBSFOM": (22, 24),
    "FILLOBSPOLY": (33, 24),
}


def light_area(path, override):
    if not os.path.isfile(path):
        raise InputError(f"no such description: {path}")
    try:
        with open(path, "rb") as stream:
            description = tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read the description {path}: {error}")

    if override is not None:
        value, source = override, "--least-um2"
    else:
        pixels = description.get("pixel", [])
        if not isinstance(pixels, list) or not all(isinstance(pixel, dict) for pixel in pixels):
            raise InputError(f"{path} holds no [[pixel]] tables")
        areas = {repr(pixel["light_area"]) for pixel in pixels if "light_area" in pixel}
        if not areas:
            raise InputError(f"{path} gives no [[pixel]] light_area")
        if len(areas) > 1:
            raise InputError(f"{path} gives the light areas {', '.join(sorted(areas))}; name one with --least-um2")
        value = next(pixel["light_area"] for pixel in pixels if "light_area" in pixel)
        source = f"[[pixel]] light_area in {path}"

    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise InputError(f"{source} is {value!r}, not a positive area in um2")
    return float(value)


def load(path, top_name):
    layout, top = read_top(path, top_name)

    def region(*layers):
        found = db.Region()
        for layer, datatype in layers:
            index = layout.find_layer(layer, datatype)
            if index is not None:
                found += db.Region(top.begin_shapes_rec(index))
        return found.merged()

    return layout.dbu, region


def um(value, dbu):
    return f"{value * dbu:.3f}"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)})-({um(box.right, dbu)}, {um(box.top, dbu)})"


def check(dbu, region, least):
    square = dbu * dbu
    wells = list((region(NWELL) & region(PNP_ID)).each_merged())
    wells.sort(key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    covers = region(*COVERS.values())
    active = region(DIFF, TAP)
    blocks = {name: region(layer) for name, layer in METAL_BLOCKS.items()}
    blocks.update({name: region(layer) + active for name, layer in ACTIVE_BLOCKS.items()})
    required = round(least / square)

    faults = []
    failed = 0
    measured = []
    for polygon in wells:
        well = db.Region(polygon)
        where = f"well {box_text(polygon.bbox(), dbu)} um"
        exposed = (well - covers).area()
        measured.append(exposed)
        before = len(faults)
        print(f"window check: {box_text(polygon.bbox(), dbu)} um: exposed {exposed * square:.2f} um2 of {well.area() * square:.2f} um2")
        if exposed < required:
            faults.append(f"{where}: exposed {exposed * square:.3f} um2, below the light area of {least:g} um2")
        for name, block in blocks.items():
            open_area = (well - block).area()
            if open_area:
                faults.append(f"{where}: {name} leaves {open_area * square:.3f} um2 of it uncovered")
        failed += len(faults) > before
    return len(wells), measured, faults, failed


def main(arguments):
    parser = argparse.ArgumentParser(prog="window_check.py", description="exposed base-well area of every pnp")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("description")
    parser.add_argument("--least-um2", type=float, help="light area to hold the wells to, in place of the description's")
    options = parser.parse_args(arguments)

    try:
        least = light_area(options.description, options.least_um2)
        dbu, region = load(options.gds, options.top)
    except InputError as error:
        print(f"window check: error: {error}", file=sys.stderr)
        return 2

    count, measured, faults, failed = check(dbu, region, least)
    if not count:
        print(f"window check: no pnp well (nwell and PNP identification 82/44) in {options.top}")
        return 1

    for fault in faults:
        print(f"window check: {fault}")
    noun = "well" if count == 1 else "wells"
    print(f"window check: {count} {noun}, least exposed {min(measured) * dbu * dbu:.2f} um2 (at least {least:g})")
    if faults:
        print(f"window check: {failed} of {count} {noun} failed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
