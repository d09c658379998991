import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

try:
    import klayout.db as db
    from gds_input import InputError, read_top
except ImportError:
    db = None

# guards against a hung tool, and a time-out fails the file
RUN_TIMEOUT = 300

KIT_TECH_LEF = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")

# a light window is a pnp's base well, where the nwell meets the PNP identification layer
NWELL = (64, 20)
PNP_ID = (82, 44)

MACRO = re.compile(r"^\s*MACRO\s+\S", re.M)
CREATED = re.compile(r"created .*?\b(\d+) library cells")
FAULT = re.compile(r"\b(WARNING|ERROR)\b")
OWN = re.compile(r"^lef check ")
DBU = re.compile(r"^lef check dbu: (\d+)$")
ROUTING = re.compile(r"^lef check routing: (\S+)$")
MASTER = re.compile(r"^lef check master: (\S+) (-?\d+) (-?\d+) (\d+) (\d+) (\d+)$")
OBSTRUCTION = re.compile(r"^lef check obs: (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$")

SCRIPT = """\
read_lef -tech {tech}
read_lef -library {lef}
set db [ord::get_db]
set tech [$db getTech]
puts "lef check dbu: [$tech getDbUnitsPerMicron]"
foreach layer [$tech getLayers] {{
    if {{[$layer getType] == "ROUTING"}} {{
        puts "lef check routing: [$layer getName]"
    }}
}}
foreach lib [$db getLibs] {{
    foreach master [$lib getMasters] {{
        set name [$master getName]
        lassign [$master getOrigin] x y
        puts "lef check master: $name $x $y [$master getWidth] [$master getHeight] [llength [$master getMTerms]]"
        foreach box [$master getObstructions] {{
            set layer [$box getTechLayer]
            if {{$layer != "NULL" && [$layer getType] == "ROUTING"}} {{
                puts "lef check obs: $name [$layer getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
            }}
        }}
    }}
}}
"""


class LefError(Exception):
    pass


def tcl_word(text):
    return '"' + re.sub(r'([\\"$\[\]{}])', r"\\\1", text) + '"'


def readable(path):
    if not os.path.isfile(path):
        raise LefError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            return stream.read()
    except OSError as error:
        raise LefError(f"{path}: cannot read it: {error.strerror}")


def kit_tech_lef():
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise LefError("PDK_ROOT is not set, so the kit's technology LEF cannot be found (or give --tech)")
    return os.path.join(pdk_root, KIT_TECH_LEF)


class Macro:
    def __init__(self, name, origin, size, pins):
        self.name = name
        self.origin = origin
        self.size = size
        self.pins = pins
        self.obstructions = {}


# each LEF is read with the technology into its own session, because a second
# library of the same name (build/lef/pixel.lef after lef/pixel.lef) is refused
def load(openroad, tech, path, folder, number):
    text = readable(path)
    script = os.path.join(folder, f"lef_{number}.tcl")
    with open(script, "w") as stream:
        stream.write(SCRIPT.format(tech=tcl_word(os.path.abspath(tech)), lef=tcl_word(os.path.abspath(path))))

    try:
        result = subprocess.run([openroad, "-no_init", "-exit", script], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace", timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LefError(f"{path}: openroad gave no answer within {RUN_TIMEOUT} s")
    except OSError as error:
        raise LefError(f"{path}: cannot run openroad: {error.strerror}")

    lines = result.stdout.splitlines()
    for line in lines:
        if FAULT.search(line) and not OWN.match(line):
            raise LefError(f"{path}: {line.strip()}")
    if result.returncode:
        raise LefError(f"{path}: openroad exited with {result.returncode}")

    created = [int(match.group(1)) for match in map(CREATED.search, lines) if match]
    if not created or max(created) < 1:
        raise LefError(f"{path}: openroad reports no library cell created")

    dbu = [int(match.group(1)) for match in map(DBU.match, lines) if match]
    if len(dbu) != 1 or dbu[0] < 1:
        raise LefError(f"{path}: openroad gave no database units")
    routing = [match.group(1) for match in map(ROUTING.match, lines) if match]
    if not routing:
        raise LefError(f"{path}: the technology LEF has no routing layer")

    macros = {}
    for match in map(MASTER.match, lines):
        if match:
            name, x, y, width, height, pins = match.groups()
            macros[name] = Macro(name, (int(x), int(y)), (int(width), int(height)), int(pins))
    count = len(MACRO.findall(text))
    if len(macros) != count:
        raise LefError(f"{path}: {len(macros)} masters loaded from {count} macros")
    for match in map(OBSTRUCTION.match, lines):
        if match:
            name, layer, *corners = match.groups()
            macros[name].obstructions.setdefault(layer, []).append(tuple(int(value) for value in corners))
    return dbu[0], routing, list(macros.values())


class Windows:
    """The light windows of each cell, read once from its GDS."""

    def __init__(self, folder):
        self.folder = folder
        self.found = {}

    def of(self, name):
        if name not in self.found:
            self.found[name] = self.read(name)
        return self.found[name]

    def read(self, name):
        path = os.path.join(self.folder, f"{name}.gds")
        try:
            layout, top = read_top(path, name)
        except InputError as error:
            raise LefError(f"{name}: {error}")

        def region(layer):
            index = layout.find_layer(*layer)
            return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

        windows = list((region(NWELL) & region(PNP_ID)).each_merged())
        windows.sort(key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        return layout.dbu, top.bbox(), windows


def um(value):
    return f"{value:.3f}"


def box_text(box, scale):
    return f"({um(box.left * scale)}, {um(box.bottom * scale)})-({um(box.right * scale)}, {um(box.top * scale)})"


def open_windows(macro, dbu, routing, windows):
    """Faults of one macro: a box unlike its GDS cell's, or a window left open on a routing layer."""
    gds_unit, gds_box, found = windows.of(macro.name)

    # the LEF's coordinates are turned into the GDS's database units, which must hold them exactly
    def gds(value):
        scaled = value / dbu / gds_unit
        if abs(scaled - round(scaled)) > 1e-6:
            raise LefError(f"{macro.name}: {value / dbu} um in the LEF is off the GDS grid of {gds_unit} um")
        return round(scaled)

    (x, y), (width, height) = macro.origin, macro.size
    box = db.Box(gds(-x), gds(-y), gds(width - x), gds(height - y))
    if box != gds_box:
        return len(found), [f"{macro.name}: the LEF's box {box_text(box, gds_unit)} um is not the GDS cell's "
                            f"{box_text(gds_box, gds_unit)} um, so its windows cannot be placed"]

    faults = []
    square = gds_unit * gds_unit
    for layer in routing:
        obstruction = db.Region()
        for corners in macro.obstructions.get(layer, []):
            obstruction.insert(db.Box(*(gds(value) for value in corners)))
        obstruction.merge()
        left = [(polygon, (db.Region(polygon) - obstruction).area()) for polygon in found]
        left = [(polygon, area) for polygon, area in left if area]
        if left:
            noun = "window" if len(found) == 1 else "windows"
            first = left[0][0].bbox()
            faults.append(f"{macro.name}: {layer} leaves {len(left)} of {len(found)} {noun} open, "
                          f"{sum(area for _, area in left) * square:.3f} um2 in all, the first at "
                          f"{box_text(first, gds_unit)} um")
    return len(found), faults


def counted(count, singular, plural):
    return f"{count} {singular if count == 1 else plural}"


def main(arguments):
    parser = argparse.ArgumentParser(prog="lef_check.py",
                                     description="loads each LEF into OpenROAD and holds every light window "
                                                 "of its GDS to an obstruction on each routing layer")
    parser.add_argument("--tech", help="technology LEF, by default the kit's under PDK_ROOT")
    parser.add_argument("--gds", required=True, help="folder of the cells' GDS, one NAME.gds for each macro")
    parser.add_argument("lef", nargs="+")
    options = parser.parse_args(arguments)

    try:
        tech = options.tech or kit_tech_lef()
        openroad = shutil.which("openroad")
        if openroad is None:
            raise LefError("openroad: not found on PATH")
        readable(tech)
        if db is None:
            raise LefError(f"{sys.executable} has no klayout module (run the check with PYTHON_EXE)")
        if not os.path.isdir(options.gds):
            raise LefError(f"{options.gds}: no such folder")
    except LefError as error:
        print(f"lef check: {error}")
        return 1

    windows = Windows(options.gds)
    failed = 0
    layers_shown = False
    with tempfile.TemporaryDirectory(prefix="lef_check_") as folder:
        for number, path in enumerate(options.lef):
            try:
                dbu, routing, macros = load(openroad, tech, path, folder, number)
            except LefError as error:
                print(f"lef check: {error}")
                failed += 1
                continue
            if not layers_shown:
                print(f"lef check: routing layers {' '.join(routing)}")
                layers_shown = True
            try:
                results = [(macro, *open_windows(macro, dbu, routing, windows)) for macro in macros]
            except LefError as error:
                print(f"lef check: {path}: {error}")
                failed += 1
                continue
            faults = [fault for _, _, found in results for fault in found]
            for fault in faults:
                print(f"lef check: {path}: {fault}")
            if faults:
                failed += 1
                continue
            for macro, count, _ in results:
                width, height = (value / dbu for value in macro.size)
                print(f"lef check: {path}: {macro.name} {width:.3f} x {height:.3f} um, "
                      f"{counted(macro.pins, 'pin', 'pins')}, {counted(count, 'window', 'windows')}")

    files = counted(len(options.lef), "file", "files")
    if failed:
        print(f"lef check: {failed} of {files} failed")
        return 1
    print(f"lef check: {files} loaded, every window obstructed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
