#!/usr/bin/env python3
import os
import re
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from case_support import BUILD_TIMEOUT, CaseError, build_library, python_exe, read_case, register_cases, run, run_tests

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "lef_check.py"
CASES = Path("tests") / "cases"
WORK = ROOT / "build" / "lef_cases"
VIEWS = {Path("lef") / "pixel.lef": 1, Path("lef") / "column.lef": 32}

# guards against a hung tool, and a time-out fails the case
RUN_TIMEOUT = 900

ROUTING = "lef check: routing layers li1 met1 met2 met3 met4 met5"
MACRO = re.compile(r"^\s*MACRO\s+(\S+)", re.M)
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)
ORIGIN = re.compile(r"^(\s*ORIGIN\s+)\S+\s+\S+(\s*;)", re.M)
PIN = re.compile(r"^\s*PIN\s+\S+", re.M)
RECT = re.compile(r"^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;\s*$")

# writes a GDS whose one cell holds a met1 box, so that a LEF of the same box has its GDS and no window
BOX_GDS = """\
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(sys.argv[2])
cell.shapes(layout.layer(68, 20)).insert(db.DBox(*(float(value) for value in sys.argv[3:7])))
layout.write(sys.argv[1])
"""

views = None


def setUpModule():
    global views
    python_exe("LEF check")
    if not os.environ.get("PDK_ROOT"):
        raise CaseError("PDK_ROOT is not set, so the LEF check has no technology LEF")
    build_library()
    views = WORK / "views"
    shutil.rmtree(views, ignore_errors=True)
    command = ["cargo", "run", "--release", "-q", "--", "build", "designs/column.toml", "--out", str(views)]
    result = run(command, BUILD_TIMEOUT, "cargo run for the column")
    if result.returncode:
        raise CaseError(f"the library cannot draw the column:\n{result.stdout}{result.stderr}")


def check(*paths, tech=None, gds=None, environment=None, interpreter=None):
    command = [interpreter or python_exe("LEF check"), str(CHECK)]
    command += ["--tech", str(tech)] if tech else []
    command += ["--gds", str(gds or views / "gds")] + [str(path) for path in paths]
    with mock.patch.dict(os.environ):
        for name, value in (environment or {}).items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
        result = run(command, RUN_TIMEOUT, "LEF check")
    output = result.stdout + result.stderr
    report = f"exit {result.returncode}\n{output}"
    if "Traceback" in output:
        raise CaseError(f"the LEF check crashed\n{report}")
    return result, output.splitlines(), report


def master_line(path, windows):
    text = (ROOT / path).read_text()
    names = MACRO.findall(text)
    sizes = SIZE.findall(text)
    if len(names) != 1 or len(sizes) != 1:
        raise CaseError(f"{path} does not hold exactly one macro with one SIZE")
    pins = len(PIN.findall(text))
    width, height = (float(value) for value in sizes[0])
    pin_noun = "pin" if pins == 1 else "pins"
    window_noun = "window" if windows == 1 else "windows"
    return f"lef check: {path}: {names[0]} {width:.3f} x {height:.3f} um, {pins} {pin_noun}, {windows} {window_noun}"


def box_gds(folder, name, box):
    folder.mkdir(parents=True, exist_ok=True)
    command = [python_exe("LEF check"), "-c", BOX_GDS, str(folder / f"{name}.gds"), name] + [str(value) for value in box]
    result = run(command, RUN_TIMEOUT, f"GDS of {name}")
    if result.returncode:
        raise CaseError(f"cannot write the GDS of {name}:\n{result.stderr}")


def summary(count, failed=0):
    noun = "file" if count == 1 else "files"
    if failed:
        return f"lef check: {failed} of {count} {noun} failed"
    return f"lef check: {count} {noun} loaded, every window obstructed"


class LefCheckTest(unittest.TestCase):

    def assert_loads(self, paths, gds=None, **options):
        result, lines, report = check(*paths, gds=gds, **options)
        self.assertEqual(result.returncode, 0, report)
        expected = [ROUTING] + [master_line(path, windows) for path, windows in paths.items()] + [summary(len(paths))]
        self.assertEqual(lines, expected, report)

    def assert_fails(self, result, lines, report, name, says, files=1):
        self.assertEqual(result.returncode, 1, report)
        self.assertTrue(lines[0].startswith(f"lef check: {name}: "), report)
        self.assertIn(says, lines[0], report)
        self.assertEqual(lines[1:], [summary(files, 1)] if files else [], report)

    def test_committed_views_load(self):
        self.assert_loads(VIEWS)

    def test_kit_tech_lef_under_pdk_root(self):
        result, lines, report = check(*VIEWS)
        self.assertEqual(result.returncode, 0, report)
        self.assertEqual(lines[0], ROUTING, report)

    def test_pdk_root_unset_fails(self):
        for value in (None, ""):
            with self.subTest(PDK_ROOT=value):
                result, lines, report = check(*VIEWS, environment={"PDK_ROOT": value})
                self.assertEqual(result.returncode, 1, report)
                self.assertEqual(len(lines), 1, report)
                self.assertIn("PDK_ROOT is not set", lines[0], report)

    def test_macro_semicolon_fails(self):
        path = CASES / "lef_macro_semicolon.lef"
        self.assert_fails(*check(path), path, "at line 3, on token ;")

    def test_macro_semicolon_dropped_loads(self):
        text = (ROOT / CASES / "lef_macro_semicolon.lef").read_text()
        mended, count = re.subn(r"(?m)^(MACRO \S+) ;$", r"\1", text)
        self.assertEqual(count, 1)
        with tempfile.TemporaryDirectory(prefix="lef_check_test_") as folder:
            path = Path(folder) / "pixel.lef"
            path.write_text(mended)
            box_gds(Path(folder) / "gds", "pixel", (0.0, -0.125, 26.63, 22.35))
            self.assert_loads({path: 0}, gds=Path(folder) / "gds")

    def test_truncated_fails(self):
        path = CASES / "lef_truncated.lef"
        self.assert_fails(*check(path), path, "LEFPARS-1")

    def test_garbled_fails(self):
        path = CASES / "lef_garbled.lef"
        self.assert_fails(*check(path), path, "LEFPARS-1")

    def test_missing_lef_fails(self):
        path = CASES / "lef_absent.lef"
        self.assertFalse((ROOT / path).exists())
        self.assert_fails(*check(path), path, "no such file")

    def test_missing_tech_lef_fails(self):
        with tempfile.TemporaryDirectory(prefix="lef_check_test_") as folder:
            tech = Path(folder) / "absent.tlef"
            self.assert_fails(*check(*VIEWS, tech=tech), tech, "no such file", files=0)

    def test_missing_gds_folder_fails(self):
        with tempfile.TemporaryDirectory(prefix="lef_check_test_") as folder:
            gds = Path(folder) / "absent"
            self.assert_fails(*check(*VIEWS, gds=gds), gds, "no such folder", files=0)

    def test_openroad_absent_fails(self):
        folders = os.environ.get("PATH", "").split(os.pathsep)
        path = os.pathsep.join(folder for folder in folders if not shutil.which("openroad", path=folder))
        self.assertIsNone(shutil.which("openroad", path=path))
        self.assert_fails(*check(*VIEWS, environment={"PATH": path}), "openroad", "not found on PATH", files=0)

    def test_klayout_absent_fails(self):
        with tempfile.TemporaryDirectory(prefix="lef_check_test_") as folder:
            package = Path(folder) / "klayout"
            package.mkdir()
            (package / "__init__.py").write_text("raise ImportError('no klayout here')\n")
            result, lines, report = check(*VIEWS, environment={"PYTHONPATH": folder})
            self.assertEqual(result.returncode, 1, report)
            self.assertEqual(len(lines), 1, report)
            self.assertIn("has no klayout module", lines[0], report)

    def test_one_bad_file_fails_the_run(self):
        path = CASES / "lef_macro_semicolon.lef"
        good = Path("lef") / "pixel.lef"
        result, lines, report = check(good, path)
        self.assertEqual(result.returncode, 1, report)
        self.assertEqual(lines[:2], [ROUTING, master_line(good, 1)], report)
        self.assertEqual(len(lines), 4, report)
        self.assertTrue(lines[2].startswith(f"lef check: {path}: "), report)
        self.assertEqual(lines[3], summary(2, 1), report)


def load_case(path):
    _, expect = read_case(path)
    if not expect.get("cell"):
        raise CaseError(f"{path.name}: expect needs a cell")
    if expect.get("gds", "built") not in ("built", "missing", "garbled"):
        raise CaseError(f"{path.name}: gds is none of built, missing, garbled")
    return expect


def numbers(words, count, edit):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise CaseError(f"edit {edit}: {' '.join(words)} are not numbers")
    if len(values) % count:
        raise CaseError(f"edit {edit}: {len(values)} numbers do not make whole groups of {count}")
    return [values[index:index + count] for index in range(0, len(values), count)]


def replace_obstruction(text, layer, old, new, edit):
    """The LEF with the RECT old of the OBS on layer swapped for the RECTs new (none to remove it)."""
    lines = text.splitlines(keepends=True)
    inside, on_layer, found = False, False, []
    for number, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["OBS"]:
            inside = True
        elif inside and words[:1] == ["END"]:
            inside = False
        elif inside and words[:1] == ["LAYER"]:
            on_layer = words[1] == layer
        elif inside and on_layer:
            match = RECT.match(line)
            if match and all(abs(float(value) - wanted) < 1e-6 for value, wanted in zip(match.groups(), old)):
                found.append(number)
    if len(found) != 1:
        raise CaseError(f"edit {edit}: {len(found)} RECTs of the OBS on {layer} are at {old}, where one is needed")
    line = lines[found[0]]
    indent = line[: len(line) - len(line.lstrip())]
    lines[found[0]] = "".join(f"{indent}RECT {' '.join(f'{value:.3f}' for value in rect)} ;\n" for rect in new)

    # a LAYER left without geometry is a parser warning of its own, so it goes too
    start = found[0] - 1
    while not lines[start].split()[:1] == ["LAYER"]:
        start -= 1
    following = lines[found[0] + 1].split()[:1]
    if not new and start == found[0] - 1 and following in (["LAYER"], ["END"]):
        del lines[start]
    return "".join(lines)


def edit_lef(path, edit):
    """remove LAYER X0 Y0 X1 Y1, replace LAYER X0 Y0 X1 Y1 by X0 Y0 X1 Y1 [...] or origin X Y."""
    words = edit.split()
    text = path.read_text()
    if words[:1] == ["remove"] and len(words) == 6:
        text = replace_obstruction(text, words[1], numbers(words[2:], 4, edit)[0], [], edit)
    elif words[:1] == ["replace"] and len(words) > 7 and words[6] == "by":
        text = replace_obstruction(text, words[1], numbers(words[2:6], 4, edit)[0], numbers(words[7:], 4, edit), edit)
    elif words[:1] == ["origin"] and len(words) == 3:
        x, y = numbers(words[1:], 2, edit)[0]
        text, count = ORIGIN.subn(rf"\g<1>{x:.3f} {y:.3f}\g<2>", text)
        if count != 1:
            raise CaseError(f"edit {edit}: the LEF has {count} ORIGIN statements")
    else:
        raise CaseError(f"edit {edit} is none of remove, replace, origin")
    path.write_text(text)


class LefCase(unittest.TestCase):
    path = None

    def setUp(self):
        self.expect = load_case(self.path)
        self.folder = WORK / self.path.stem
        shutil.rmtree(self.folder, ignore_errors=True)
        command = ["cargo", "run", "--release", "-q", "--", "build", str(self.path), "--out", str(self.folder)]
        result = run(command, BUILD_TIMEOUT, f"cargo run for {self.path.stem}")
        if result.returncode:
            raise CaseError(f"the library cannot draw {self.path.stem}:\n{result.stdout}{result.stderr}")

        cell = self.expect["cell"]
        lef, gds = self.folder / "lef" / f"{cell}.lef", self.folder / "gds" / f"{cell}.gds"
        if not lef.is_file() or not gds.is_file():
            raise CaseError(f"the library wrote no LEF or no GDS of {cell} in {self.folder}")
        edits = self.expect.get("edit", [])
        for edit in [edits] if isinstance(edits, str) else edits:
            edit_lef(lef, edit)
        if self.expect.get("gds") == "missing":
            gds.unlink()
        if self.expect.get("gds") == "garbled":
            gds.write_text("HEADER 600\nthis is not a stream\n")

        self.result, self.lines, self.report = check(lef, gds=gds.parent)
        self.report = f"{self.path.stem}: files in {self.folder}\n{self.report}"
        self.lef = lef

    def verdict(self):
        self.assertIn(self.expect["says"], "\n".join(self.lines), self.report)
        if self.expect["result"] == "pass":
            self.assertEqual(self.result.returncode, 0, self.report)
            self.assertEqual(self.lines[-1], summary(1), self.report)
        else:
            self.assertEqual(self.result.returncode, 1, self.report)
            self.assertEqual(self.lines[-1], summary(1, 1), self.report)
            faults = [line for line in self.lines[:-1] if line != ROUTING]
            self.assertTrue(faults, self.report)
            for line in faults:
                self.assertTrue(line.startswith(f"lef check: {self.lef}: "), self.report)
            self.assertEqual(len(faults), self.expect.get("faults", 1), self.report)
        shutil.rmtree(self.folder)


register_cases(globals(), LefCase, "lef", {})


if __name__ == "__main__":
    run_tests()
