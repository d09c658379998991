#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "checks"))

import klayout.db as db  # noqa: E402
from gds_input import InputError, read_top  # noqa: E402

KIT_TECH_LEF = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"

# guards against a hung router, and a time-out fails the run
RUN_TIMEOUT = 1800

DBU = 1000
NWELL = (64, 20)
PNP_ID = (82, 44)

# room around the column, in nm: the nets' pins sit on the die's edges
MARGIN_X = 10_000
MARGIN_Y = 20_000

# the crossing nets' pins are at least this long, so that each meets its layer's least area
PIN_LENGTH = 800

# the kit's routing layers offered to the router; li1 is left to the cells
ROUTING = "met1-met5"

ROUTE_SCRIPT = """\
read_lef {tech}
read_lef {lef}
read_def {unrouted}
add_global_connection -net VDD -inst_pattern .* -pin_pattern {{^VDD$}} -power
add_global_connection -net VSS -inst_pattern .* -pin_pattern {{^VSS$}} -ground
global_connect
make_tracks
set_thread_count {threads}
set_routing_layers -signal {routing}
global_route -guide_file {guides} -verbose
detailed_route -output_drc {drc} -verbose 1
write_def {routed}
"""


class StudyError(Exception):
    pass


def tcl_word(path):
    return "{" + str(path) + "}"


def layer_blocks(text):
    """Each LAYER block of a LEF as name -> (type, direction, pitch, offset, width), lengths in nm."""
    layers = {}
    for match in re.finditer(r"(?ms)^LAYER\s+(\S+)(.*?)^END\s+\1\b", text):
        name, body = match.groups()

        def value(keyword):
            found = re.search(rf"(?m)^\s*{keyword}\s+([^;#]+);", body)
            return found.group(1).split() if found else None

        kind = (value("TYPE") or ["?"])[0]
        direction = (value("DIRECTION") or [None])[0]
        pitch, offset, width = (value(keyword) for keyword in ("PITCH", "OFFSET", "WIDTH"))
        nm = (lambda words: round(float(words[0]) * DBU) if words else None)
        layers[name] = (kind, direction, nm(pitch), nm(offset), nm(width))
    return layers


def via_blocks(text):
    """Each fixed VIA of a LEF or DEF as name -> [(layer, (x0, y0, x1, y1))], in nm."""
    vias = {}
    for match in re.finditer(r"(?ms)^VIA\s+(\S+)[^\n]*\n(.*?)^END\s+\1\b", text):
        name, body = match.groups()
        shapes, layer = [], None
        for line in body.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"] and layer:
                shapes.append((layer, tuple(round(float(word) * DBU) for word in words[1:5])))
        vias[name] = shapes
    return vias


def macro_frame(text):
    """The one macro of a LEF: name, origin and size in nm."""
    names = re.findall(r"(?m)^\s*MACRO\s+(\S+)", text)
    origins = re.findall(r"(?m)^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text)
    sizes = re.findall(r"(?m)^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text)
    if len(names) != 1 or len(sizes) != 1 or len(origins) > 1:
        raise StudyError("the LEF must hold exactly one macro with one SIZE and at most one ORIGIN")
    origin = tuple(round(float(value) * DBU) for value in (origins[0] if origins else (0, 0)))
    size = tuple(round(float(value) * DBU) for value in sizes[0])
    return names[0], origin, size


def pin_shape(text, name):
    """The first shape of a macro's pin: (layer, (x0, y0, x1, y1)) in nm."""
    block = re.search(rf"(?ms)^\s*PIN\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$", text)
    shape = block and re.search(r"(?ms)LAYER\s+(\S+)\s*;\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", block.group(1))
    if not shape:
        raise StudyError(f"the LEF has no pin {name} with a RECT")
    return shape.group(1), tuple(round(float(value) * DBU) for value in shape.groups()[1:])


def windows_of(gds, name):
    """The pnp wells of the cell, in its own coordinates (nm)."""
    try:
        layout, top = read_top(str(gds), name)
    except InputError as error:
        raise StudyError(str(error))
    scale = layout.dbu * DBU

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    found = []
    for polygon in (region(NWELL) & region(PNP_ID)).each_merged():
        if not polygon.is_box():
            raise StudyError(f"a window of {name} is not a rectangle: {polygon}")
        box = polygon.bbox()
        found.append(tuple(round(value * scale) for value in (box.left, box.bottom, box.right, box.top)))
    return sorted(found)


def on_track(value, pitch, offset):
    return offset + round((value - offset) / pitch) * pitch


def floor_plan(name, origin, size, windows, layers, reached):
    """Die, placement and the nets: (die, at, nets), each net a pair of ends, a die pin (layer, x, y, orient)
    or a pin of the column (name,)."""
    width, height = size
    die = (0, 0, width + 2 * MARGIN_X, height + 2 * MARGIN_Y)
    at = (MARGIN_X, MARGIN_Y)
    shift = (at[0] + origin[0], at[1] + origin[1])

    # vertical nets over each window's centre and halfway between windows, horizontal ones along the
    # windows' row and across the rest of the column
    _, _, pitch_x, offset_x, _ = layers["met2"]
    _, _, pitch_y, offset_y, _ = layers["met3"]
    centres = [(window[0] + window[2]) // 2 + shift[0] for window in windows]
    columns = sorted(set(centres + [(left + right) // 2 for left, right in zip(centres, centres[1:])]))
    row = (windows[0][1] + windows[0][3]) // 2 + shift[1]
    rows = [row] + [at[1] + height * part // 4 for part in (1, 2, 3)]

    nets, taken = [], set()
    for x in columns:
        x = on_track(x, pitch_x, offset_x)
        taken.add(x)
        nets.append((("met2", x, die[1], "N"), ("met2", x, die[3], "S")))
    for y in sorted(set(rows)):
        y = on_track(y, pitch_y, offset_y)
        nets.append((("met3", die[0], y, "E"), ("met3", die[2], y, "W")))

    # each reached pin of the column from the die's bottom edge, below the pin on a free track
    for pin, (_, box) in reached:
        x = on_track((box[0] + box[2]) // 2 + shift[0], pitch_x, offset_x)
        while x in taken:
            x += pitch_x
        taken.add(x)
        nets.append((("met2", x, die[1], "N"), (pin,)))
    return die, at, nets


def write_unrouted(path, name, die, at, nets, layers):
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN lef_routing ;",
             f"UNITS DISTANCE MICRONS {DBU} ;", f"DIEAREA ( {die[0]} {die[1]} ) ( {die[2]} {die[3]} ) ;",
             "COMPONENTS 1 ;", f"    - column {name} + FIXED ( {at[0]} {at[1]} ) N ;", "END COMPONENTS",
             "PINS ;"]
    ends = {}
    for number, pins in enumerate(nets):
        for end, pin in zip("ab", pins):
            if len(pin) == 1:
                ends.setdefault(number, []).append(f"( column {pin[0]} )")
                continue
            layer, x, y, orient = pin
            half = layers[layer][4] // 2
            direction = "INPUT" if end == "a" else "OUTPUT"
            lines.append(f"    - {end}{number} + NET n{number} + DIRECTION {direction} + USE SIGNAL "
                         f"+ LAYER {layer} ( {-half} 0 ) ( {half} {PIN_LENGTH} ) + PLACED ( {x} {y} ) {orient} ;")
            ends.setdefault(number, []).append(f"( PIN {end}{number} )")
    lines[lines.index("PINS ;")] = f"PINS {len(lines) - lines.index('PINS ;') - 1} ;"
    lines += ["END PINS", f"NETS {len(nets)} ;"]
    lines += [f"    - n{number} {' '.join(ends[number])} + USE SIGNAL ;" for number in range(len(nets))]
    lines += ["END NETS", "END DESIGN", ""]
    path.write_text("\n".join(lines))


def route(tech, lef, folder, threads):
    script = folder / "route.tcl"
    script.write_text(ROUTE_SCRIPT.format(
        tech=tcl_word(tech), lef=tcl_word(lef), unrouted=tcl_word(folder / "unrouted.def"), threads=threads,
        routing=ROUTING, guides=tcl_word(folder / "route.guide"), drc=tcl_word(folder / "drc.rpt"),
        routed=tcl_word(folder / "routed.def")))
    log = folder / "route.log"
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StudyError(f"openroad gave no answer within {RUN_TIMEOUT} s, see {log}")
    except OSError as error:
        raise StudyError(f"cannot run openroad: {error.strerror}")
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.search(r"\[ERROR ", line)]
    if result.returncode or errors or not (folder / "routed.def").is_file():
        raise StudyError(f"openroad failed (exit {result.returncode}), see {log}: {' '.join(errors[:3])}")
    return text


def points_and_items(words):
    """The items of one routing statement after its layer: points, vias and patches, in order."""
    items, index, last = [], 0, None
    while index < len(words):
        word = words[index]
        if word == "(":
            end = words.index(")", index)
            values = words[index + 1:end]
            x = last[0] if values[0] == "*" else int(values[0])
            y = last[1] if values[1] == "*" else int(values[1])
            extension = int(values[2]) if len(values) > 2 else None
            last = (x, y)
            items.append(("point", x, y, extension))
            index = end + 1
        elif word == "RECT":
            end = words.index(")", index)
            items.append(("patch", tuple(int(value) for value in words[index + 2:end])))
            index = end + 1
        elif word in ("MASK", "STYLE", "TAPERRULE"):
            index += 2
        elif word in ("TAPER", "VIRTUAL"):
            raise StudyError(f"the routed DEF holds {word}, which this study does not read")
        else:
            items.append(("via", word))
            index += 1
    return items


def routed_shapes(text, layers, vias):
    """Every wire segment, patch and via pad of the routed nets: (net, layer, kind, (x0, y0, x1, y1))."""
    section = re.search(r"(?ms)^NETS\s+(\d+)\s*;(.*?)^END NETS", text)
    if not section:
        raise StudyError("the routed DEF has no NETS section")
    shapes, routed = [], set()
    statements = [statement for statement in section.group(2).split(";") if statement.strip()]
    if len(statements) != int(section.group(1)):
        raise StudyError(f"the routed DEF announces {section.group(1)} nets and holds {len(statements)}")
    for statement in statements:
        words = statement.replace("(", " ( ").replace(")", " ) ").split()
        net = words[1]
        for part in re.split(r"\s(?=\+ )", " ".join(words))[1:]:
            fields = part.split()
            if fields[1] not in ("ROUTED", "FIXED", "COVER"):
                continue
            routed.add(net)
            for wire in " ".join(fields[2:]).split(" NEW "):
                wire_words = wire.split()
                layer = wire_words[0]
                if layer not in layers or layers[layer][0] != "ROUTING":
                    raise StudyError(f"net {net} is routed on {layer}, which is no routing layer")
                rest = wire_words[1:]
                width = layers[layer][4]
                if rest and rest[0].isdigit():
                    width, rest = int(rest[0]), rest[1:]
                shapes += wire_shapes(net, layer, width, points_and_items(rest), vias, layers)
    return shapes, routed


def wire_shapes(net, layer, width, items, vias, layers):
    shapes, previous = [], None
    half = width // 2
    for item in items:
        if item[0] == "point":
            _, x, y, extension = item
            if previous is not None:
                (x0, y0, start), (x1, y1) = previous, (x, y)
                if x0 != x1 and y0 != y1:
                    raise StudyError(f"net {net} has a diagonal segment on {layer}")
                ends = (half if start is None else start, half if extension is None else extension)
                if x0 == x1:
                    low, high = sorted([(y0, ends[0]), (y1, ends[1])])
                    box = (x0 - half, low[0] - low[1], x0 + half, high[0] + high[1])
                else:
                    low, high = sorted([(x0, ends[0]), (x1, ends[1])])
                    box = (low[0] - low[1], y0 - half, high[0] + high[1], y0 + half)
                shapes.append((net, layer, "segment", box))
            previous = (x, y, extension)
        elif previous is None:
            raise StudyError(f"net {net} has a {item[0]} on {layer} before any point")
        elif item[0] == "patch":
            dx0, dy0, dx1, dy1 = item[1]
            shapes.append((net, layer, "patch", (previous[0] + dx0, previous[1] + dy0, previous[0] + dx1, previous[1] + dy1)))
        else:
            if item[1] not in vias:
                raise StudyError(f"net {net} uses the via {item[1]}, which neither the DEF nor the technology LEF defines")
            for via_layer, (x0, y0, x1, y1) in vias[item[1]]:
                if layers.get(via_layer, ("?",))[0] == "ROUTING":
                    box = (previous[0] + x0, previous[1] + y0, previous[0] + x1, previous[1] + y1)
                    shapes.append((net, via_layer, "via", box))
    return shapes


def overlap(a, b):
    width = min(a[2], b[2]) - max(a[0], b[0])
    height = min(a[3], b[3]) - max(a[1], b[1])
    return width * height if width > 0 and height > 0 else 0


def microns(box):
    return "({:.3f}, {:.3f})-({:.3f}, {:.3f})".format(*(value / DBU for value in box))


def main(arguments):
    parser = argparse.ArgumentParser(prog="route_column.py", description="routes nets across the column's LEF "
                                     "macro in OpenROAD and measures the routed wires over its light windows")
    parser.add_argument("--lef", default="build/lef/column.lef")
    parser.add_argument("--gds", default="build/gds/column.gds", help="the column's GDS, for its windows")
    parser.add_argument("--tech", help="technology LEF, by default the kit's under PDK_ROOT")
    parser.add_argument("--out", default="build/lef_routing")
    parser.add_argument("--reach", default="V0,VN,OUT", help="pins of the column that nets from the die's edge reach")
    parser.add_argument("--threads", type=int, default=2)
    options = parser.parse_args(arguments)

    try:
        if options.tech:
            tech = Path(options.tech)
        elif os.environ.get("PDK_ROOT"):
            tech = Path(os.environ["PDK_ROOT"]) / KIT_TECH_LEF
        else:
            raise StudyError("PDK_ROOT is not set, so the kit's technology LEF cannot be found (or give --tech)")
        for path in (tech, Path(options.lef)):
            if not path.is_file():
                raise StudyError(f"{path}: no such file")
        if shutil.which("openroad") is None:
            raise StudyError("openroad: not found on PATH")
        tech_text, lef_text = tech.read_text(), Path(options.lef).read_text()
        layers = layer_blocks(tech_text)
        name, origin, size = macro_frame(lef_text)
        windows = windows_of(Path(options.gds), name)
        if not windows:
            raise StudyError(f"{options.gds} holds no window in {name}")

        folder = Path(options.out).resolve()
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        reached = [(pin, pin_shape(lef_text, pin)) for pin in options.reach.split(",") if pin]
        die, at, nets = floor_plan(name, origin, size, windows, layers, reached)
        write_unrouted(folder / "unrouted.def", name, die, at, nets, layers)
        log = route(tech.resolve(), Path(options.lef).resolve(), folder, options.threads)

        routed_text = (folder / "routed.def").read_text()
        vias = via_blocks(tech_text)
        vias.update(via_blocks(routed_text))
        shapes, routed = routed_shapes(routed_text, layers, vias)
    except (StudyError, OSError, ValueError) as error:
        print(f"lef routing: {error}")
        return 1

    unrouted = [f"n{number}" for number in range(len(nets)) if f"n{number}" not in routed]
    violations = re.findall(r"(?m)^\s*Completing 100% with (\d+) violations", log)
    shift = (at[0] + origin[0], at[1] + origin[1])
    placed = [(x0 + shift[0], y0 + shift[1], x1 + shift[0], y1 + shift[1]) for x0, y0, x1, y1 in windows]
    column = (at[0], at[1], at[0] + size[0], at[1] + size[1])

    print(f"lef routing: {options.lef} placed at ({at[0] / DBU:.3f}, {at[1] / DBU:.3f}) in a die of "
          f"{die[2] / DBU:.3f} x {die[3] / DBU:.3f} um, {len(windows)} windows")
    print(f"lef routing: {len(nets)} nets routed on {ROUTING} ({len(nets) - len(unrouted)} with wires), "
          f"{len(reached)} of them to the column's {', '.join(pin for pin, _ in reached) or 'no pin'}, "
          f"{violations[-1] if violations else 'unknown'} violations after detailed routing")
    print(f"{'layer':<6} {'kind':<8} {'shapes':>7} {'over the column':>16} {'over a window':>14} {'area um2':>9}")
    crossings = []
    for layer in [layer for layer, values in layers.items() if values[0] == "ROUTING"]:
        for kind in ("segment", "via", "patch"):
            found = [shape for shape in shapes if shape[1] == layer and shape[2] == kind]
            over = [shape for shape in found if overlap(shape[3], column)]
            crossing = [(shape, sum(overlap(shape[3], window) for window in placed)) for shape in found]
            crossing = [(shape, area) for shape, area in crossing if area]
            crossings += crossing
            area = sum(area for _, area in crossing) / DBU / DBU
            print(f"{layer:<6} {kind:<8} {len(found):>7} {len(over):>16} {len(crossing):>14} {area:>9.3f}")
    for (net, layer, kind, box), area in crossings:
        print(f"lef routing: {net} {kind} on {layer} at {microns(box)} um covers {area / DBU / DBU:.3f} um2 of a window")

    if unrouted or not violations:
        print(f"lef routing: {len(unrouted)} nets left unrouted, or no violation count in {folder / 'route.log'}")
        return 1
    if crossings or int(violations[-1]):
        print(f"lef routing: {len(crossings)} shapes over a window, {violations[-1]} violations")
        return 1
    print("lef routing: no wire over a window")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
