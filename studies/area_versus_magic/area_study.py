#!/usr/bin/env python3
"""Cell areas of the library grid beside those of Magic's sky130 gencell for the same device and size, and the pixel
beside Magic's gencells of its devices."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "designs" / "library.toml"
COLUMN = ROOT / "designs" / "column.toml"
GENERATOR = ROOT / "target" / "release" / "revealspot"
WORK = ROOT / "build" / "area_study"
MAGICRC = Path("sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"

# guards against a hung tool, and a time-out fails the run
BUILD_TIMEOUT = 1800
MAGIC_TIMEOUT = 600

GDS_HEADER = bytes([0x00, 0x06, 0x00, 0x02])

NUMBER = r"\d+(?:p\d+)?"
COUNT = r"[1-9]\d*"
MOS = re.compile(rf"(nfet|pfet)_g5v0d10v5_w({NUMBER})_l({NUMBER})_f({COUNT})")
PAIR = re.compile(rf"pair_(nfet|pfet)_w({NUMBER})_l({NUMBER})_f({COUNT})")
MIRROR = re.compile(rf"mirror_(nfet|pfet)_w({NUMBER})_l({NUMBER})_r({COUNT})")
RESISTOR = re.compile(rf"res_high_po_w({NUMBER})_l({NUMBER})_s1")
RESISTOR_WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
PNP = "sky130_fd_pr__pnp_05v5_W0p68L0p68"

# a new cell in Magic has no box in batch mode, and the gencell then leaves the first cell empty
DRAW_PROC = """\
proc draw {top device parameters path} {
    load $top
    box 0 0 0 0
    set defaults [sky130::${device}_defaults]
    dict for {key value} $parameters {
        if {![dict exists $defaults $key]} {error "$device takes no parameter $key"}
    }
    magic::gencell sky130::$device inst {*}$parameters
    set children [cellname list children $top]
    if {[llength $children] != 1} {error "$device drew [llength $children] cells, not one"}
    # a fixed cell such as the pnp takes no parameters and keeps none
    if {[dict size $parameters]} {
        set drawn [cellname property [lindex $children 0] parameters]
        dict for {key value} $parameters {
            if {[dict get $drawn $key] != $value} {error "$device drew $key [dict get $drawn $key], not $value"}
        }
    }
    gds write $path
}

proc draw_or_quit {top device parameters path} {
    if {[catch {draw $top $device $parameters $path} message]} {
        puts stderr "$top: $message"
        exit 1
    }
}
"""

# the only lines that Magic prints on stderr for a clean run
MAGIC_QUIET = (re.compile(r"Cell \S+ couldn't be read"), re.compile(r"No such file or directory"))

FIGURES = f"{'ours (um2)':>12} {'Magic (um2)':>12} {'ours/Magic':>10}"
HEADER = f"{'cell':32} {FIGURES}"
PIXEL_HEADER = f"{'pixel part':32} {FIGURES}"


class AreaError(Exception):
    pass


def outline(path, top):
    """Width and height in um of the bounding box over every layer of the top cell named top, through its instances."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no such GDS")
    with open(path, "rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise AreaError(f"{path}: not a GDS stream")

    layout = klayout.db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AreaError(f"{path}: unreadable GDS ({error})")

    tops = [cell for cell in layout.top_cells() if cell.name == top]
    if not tops:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise AreaError(f"{path}: no top cell {top} (top cells: {names})")
    box = tops[0].bbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise AreaError(f"{path}: {top} has an empty bounding box")
    return box.width() * layout.dbu, box.height() * layout.dbu


def measure(path, top):
    """Bounding-box area of the top cell named top in um2."""
    width, height = outline(path, top)
    return width * height


def windowed(path, top, window_x, window_y):
    """Bounding-box area in um2 of the top cell named top grown by window_x on the left and right and window_y
    at the bottom and top."""
    if window_x < 0 or window_y < 0:
        raise AreaError(f"{top}: the window {window_x} x {window_y} um is negative")
    width, height = outline(path, top)
    return (width + 2 * window_x) * (height + 2 * window_y)


def table_line(cell, ours, magic):
    return f"{cell:32} {ours:12.2f} {magic:12.2f} {ours / magic:10.3f}"


def decimal(token):
    return token.replace("p", ".")


def counterpart(cell):
    """Magic's gencells that stand for the cell, as (device, parameters) pairs, or none."""
    if match := MOS.fullmatch(cell):
        polarity, width, length, fingers = match.groups()
        return [(f"sky130_fd_pr__{polarity}_g5v0d10v5", mos_parameters(width, length, fingers))]
    if match := PAIR.fullmatch(cell):
        polarity, width, length, fingers = match.groups()
        return [(f"sky130_fd_pr__{polarity}_g5v0d10v5", mos_parameters(width, length, fingers))] * 2
    if match := MIRROR.fullmatch(cell):
        polarity, width, length, ratio = match.groups()
        return [(f"sky130_fd_pr__{polarity}_g5v0d10v5", mos_parameters(width, length, "1"))] * (1 + int(ratio))
    if match := RESISTOR.fullmatch(cell):
        width, length = match.groups()
        if width in RESISTOR_WIDTHS:
            return [(f"sky130_fd_pr__res_high_po_{width}", f"w {decimal(width)} l {decimal(length)} guard 1")]
    return []


def mos_parameters(width, length, fingers):
    return f"w {decimal(width)} l {decimal(length)} nf {fingers} guard 1"


def pixel_number(pixel, *keys):
    value = pixel
    try:
        for key in keys:
            value = value[key]
    except (KeyError, TypeError):
        raise AreaError(f"the pixel description has no {'.'.join(keys)}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise AreaError(f"the pixel description's {'.'.join(keys)} is {value!r}, not a number")
    return float(value)


def pixel_parts(pixel):
    """Magic's counterparts of the pixel's devices, from its [[pixel]] table, as (part, top, drawings, window) rows.
    The window is the margin that grows the drawing on each side along x and y, or none."""
    pair = pixel_number(pixel, "pair", "w"), pixel_number(pixel, "pair", "l")
    mirror = pixel_number(pixel, "mirror", "w"), pixel_number(pixel, "mirror", "l")
    ladder = pixel_number(pixel, "ladder", "w"), pixel_number(pixel, "ladder", "l")
    window_y = pixel_number(pixel, "light_window")
    window_x = pixel_number(pixel, "light_window_x") if "light_window_x" in pixel else window_y

    resistor = f"{ladder[0]:g}".replace(".", "p")
    if resistor not in RESISTOR_WIDTHS:
        widths = ", ".join(decimal(width) for width in RESISTOR_WIDTHS)
        raise AreaError(f"Magic has no res_high_po gencell {ladder[0]:g} um wide (only {widths})")
    if window_x == window_y:
        window = f"window {window_x:g}"
    else:
        window = f"window x {window_x:g} y {window_y:g}"

    nfet = ("sky130_fd_pr__nfet_g5v0d10v5", mos_parameters(f"{pair[0]:g}", f"{pair[1]:g}", "1"))
    pfet = ("sky130_fd_pr__pfet_g5v0d10v5", mos_parameters(f"{mirror[0]:g}", f"{mirror[1]:g}", "1"))
    strip = (f"sky130_fd_pr__res_high_po_{resistor}", f"w {ladder[0]:g} l {ladder[1]:g} guard 1")
    return [
        (f"pair (2 nfet w {pair[0]:g} l {pair[1]:g})", "pixel_pair", [nfet] * 2, None),
        (f"mirror (2 pfet w {mirror[0]:g} l {mirror[1]:g})", "pixel_mirror", [pfet] * 2, None),
        (f"ladder (2 res {resistor} l {ladder[1]:g})", "pixel_ladder", [strip] * 2, None),
        (f"pnp W0p68L0p68 ({window})", "pixel_pnp", [(PNP, "")], (window_x, window_y)),
    ]


def run(command, timeout, what, folder=ROOT):
    try:
        return subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError as error:
        raise AreaError(f"{what}: {error}")
    except subprocess.TimeoutExpired:
        raise AreaError(f"{what}: no answer within {timeout} s")


def build_generator():
    result = run(["cargo", "build", "--release", "--offline"], BUILD_TIMEOUT, "cargo build")
    if result.returncode:
        raise AreaError(f"cargo build failed:\n{result.stderr}")


def generate(description, folder):
    result = run([str(GENERATOR), "build", str(description), "--out", str(folder)], BUILD_TIMEOUT, "revealspot build")
    if result.returncode:
        raise AreaError(f"revealspot build of {description.name} failed:\n{result.stdout}{result.stderr}")
    cells = sorted(path.stem for path in (folder / "gds").glob("*.gds"))
    if not cells:
        raise AreaError(f"revealspot build wrote no GDS under {folder / 'gds'}")
    return cells


def magic_tops(cell, drawings):
    if len(drawings) == 1:
        return [cell]
    return [f"{cell}_{index}" for index in range(1, len(drawings) + 1)]


def draw_magic(plans, folder, windows=None):
    """Draws every gencell of plans ({cell: [(device, parameters)]}) into folder and returns {cell: um2}.
    A cell of windows ({cell: (x, y)}) has each drawing grown by that margin on each side."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise AreaError("PDK_ROOT is not set, so Magic has no technology")
    magicrc = Path(pdk) / MAGICRC
    if not magicrc.is_file():
        raise AreaError(f"{magicrc}: no such Magic start-up file")

    folder.mkdir(parents=True, exist_ok=True)
    lines = [DRAW_PROC]
    for cell, drawings in plans.items():
        for top, (device, parameters) in zip(magic_tops(cell, drawings), drawings):
            lines.append(f"draw_or_quit {top} {device} {{{parameters}}} {{{folder / top}.gds}}")
    lines.append("quit -noprompt")
    script = folder / "area_study.tcl"
    script.write_text("\n".join(lines) + "\n")

    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name]
    result = run(command, MAGIC_TIMEOUT, "magic", folder)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise AreaError(f"magic failed ({result.returncode}):\n{result.stderr}")
    noise = [line for line in result.stderr.splitlines()
             if line.strip() and not any(pattern.match(line) for pattern in MAGIC_QUIET)]
    if noise:
        raise AreaError("magic complained:\n" + "\n".join(noise))

    windows = windows or {}
    areas = {}
    for cell, drawings in plans.items():
        tops = magic_tops(cell, drawings)
        if cell in windows:
            areas[cell] = sum(windowed(folder / f"{top}.gds", top, *windows[cell]) for top in tops)
        else:
            areas[cell] = sum(measure(folder / f"{top}.gds", top) for top in tops)
    return areas


def study():
    if WORK.exists():
        shutil.rmtree(WORK)
    build_generator()
    cells = generate(LIBRARY, WORK / "ours")
    plans = {cell: counterpart(cell) for cell in cells}
    alone = [cell for cell, drawings in plans.items() if not drawings]
    plans = {cell: drawings for cell, drawings in plans.items() if drawings}
    if not plans:
        raise AreaError("no cell of the grid has a Magic counterpart")

    magic = draw_magic(plans, WORK / "magic")
    ours = {cell: measure(WORK / "ours" / "gds" / f"{cell}.gds", cell) for cell in cells}

    print(HEADER)
    for cell in plans:
        print(table_line(cell, ours[cell], magic[cell]))
    for cell in alone:
        print(f"no Magic counterpart: {cell} ({ours[cell]:.2f} um2)")
    smaller = sum(ours[cell] < magic[cell] for cell in plans)
    print(f"{smaller} of {len(plans)} cells are smaller than Magic's")

    print()
    pixel_study()


def pixel_study():
    """The pixel of the column description beside Magic's gencells of its devices, placed side by side."""
    try:
        description = tomllib.loads(COLUMN.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AreaError(f"{COLUMN}: {error}")
    pixels = [table for table in description.get("pixel", []) if isinstance(table, dict) and table.get("name") == "pixel"]
    if len(pixels) != 1:
        raise AreaError(f"{COLUMN}: no [[pixel]] table named pixel")
    parts = pixel_parts(pixels[0])

    # the same folder as the build target of the Makefile, so the figure is signoff's pixel.area_um2
    generate(COLUMN, ROOT / "build")
    ours = measure(ROOT / "build" / "gds" / "pixel.gds", "pixel")

    plans = {top: drawings for _, top, drawings, _ in parts}
    windows = {top: window for _, top, _, window in parts if window}
    magic = draw_magic(plans, WORK / "magic_pixel", windows)

    print(PIXEL_HEADER)
    for part, top, _, _ in parts:
        print(f"{part:32} {'':12} {magic[top]:12.2f}")
    print(table_line("pixel", ours, sum(magic.values())))


def magic_only(cells):
    plans = {cell: counterpart(cell) for cell in cells}
    alone = [cell for cell, drawings in plans.items() if not drawings]
    if alone:
        raise AreaError(f"no Magic counterpart for {', '.join(alone)}")
    folder = WORK / "magic_only"
    if folder.exists():
        shutil.rmtree(folder)
    areas = draw_magic(plans, folder)
    print(f"{'cell':32} {'Magic (um2)':>12}")
    for cell in cells:
        print(f"{cell:32} {areas[cell]:12.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--magic", nargs="+", metavar="CELL",
                        help="draw and measure only Magic's counterparts of these cell names")
    args = parser.parse_args()
    try:
        if args.magic:
            magic_only(args.magic)
        else:
            study()
    except AreaError as error:
        print(f"area study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
