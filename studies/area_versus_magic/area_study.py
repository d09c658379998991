#!/usr/bin/env python3
"""Cell areas of the library grid beside those of Magic's sky130 gencell for the same device and size."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "designs" / "library.toml"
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
    set drawn [cellname property [lindex $children 0] parameters]
    dict for {key value} $parameters {
        if {[dict get $drawn $key] != $value} {error "$device drew $key [dict get $drawn $key], not $value"}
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

HEADER = f"{'cell':32} {'ours (um2)':>12} {'Magic (um2)':>12} {'ours/Magic':>10}"


class AreaError(Exception):
    pass


def measure(path, top):
    """Bounding box over every layer of the top cell named top, through its instances, in um2."""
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
    return box.width() * box.height() * layout.dbu ** 2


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


def run(command, timeout, what, folder=ROOT):
    try:
        return subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError as error:
        raise AreaError(f"{what}: {error}")
    except subprocess.TimeoutExpired:
        raise AreaError(f"{what}: no answer within {timeout} s")


def build_ours(folder):
    result = run(["cargo", "build", "--release", "--offline"], BUILD_TIMEOUT, "cargo build")
    if result.returncode:
        raise AreaError(f"cargo build failed:\n{result.stderr}")
    result = run([str(GENERATOR), "build", str(LIBRARY), "--out", str(folder)], BUILD_TIMEOUT, "revealspot build")
    if result.returncode:
        raise AreaError(f"revealspot build failed:\n{result.stdout}{result.stderr}")
    cells = sorted(path.stem for path in (folder / "gds").glob("*.gds"))
    if not cells:
        raise AreaError(f"revealspot build wrote no GDS under {folder / 'gds'}")
    return cells


def magic_tops(cell, drawings):
    if len(drawings) == 1:
        return [cell]
    return [f"{cell}_{index}" for index in range(1, len(drawings) + 1)]


def draw_magic(plans, folder):
    """Draws every gencell of plans ({cell: [(device, parameters)]}) into folder and returns {cell: um2}."""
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

    areas = {}
    for cell, drawings in plans.items():
        areas[cell] = sum(measure(folder / f"{top}.gds", top) for top in magic_tops(cell, drawings))
    return areas


def study():
    if WORK.exists():
        shutil.rmtree(WORK)
    cells = build_ours(WORK / "ours")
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
