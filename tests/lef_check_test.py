#!/usr/bin/env python3
import os
import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from case_support import CaseError, run, run_tests

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "lef_check.py"
CASES = Path("tests") / "cases"
VIEWS = [Path("lef") / "pixel.lef", Path("lef") / "column.lef"]

# guards against a hung tool, and a time-out fails the case
RUN_TIMEOUT = 900

MACRO = re.compile(r"^\s*MACRO\s+(\S+)", re.M)
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)
PIN = re.compile(r"^\s*PIN\s+\S+", re.M)

tech_lef = None


def setUpModule():
    global tech_lef
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CaseError("PDK_ROOT is not set, so the LEF check has no technology LEF")
    tech_lef = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"


def check(*paths, tech=None):
    command = [sys.executable, str(CHECK), str(tech or tech_lef)] + [str(path) for path in paths]
    result = run(command, RUN_TIMEOUT, "lef check")
    output = result.stdout + result.stderr
    report = f"exit {result.returncode}\n{output}"
    if "Traceback" in output:
        raise CaseError(f"the LEF check crashed\n{report}")
    return result, output.splitlines(), report


def master_line(path):
    text = (ROOT / path).read_text()
    names = MACRO.findall(text)
    sizes = SIZE.findall(text)
    if len(names) != 1 or len(sizes) != 1:
        raise CaseError(f"{path} does not hold exactly one macro with one SIZE")
    pins = len(PIN.findall(text))
    noun = "pin" if pins == 1 else "pins"
    width, height = (float(value) for value in sizes[0])
    return f"lef check: {path}: {names[0]} {width:.3f} x {height:.3f} um, {pins} {noun}"


class LefCheckTest(unittest.TestCase):

    def assert_loads(self, paths):
        result, lines, report = check(*paths)
        self.assertEqual(result.returncode, 0, report)
        noun = "file" if len(paths) == 1 else "files"
        expected = [master_line(path) for path in paths] + [f"lef check: {len(paths)} {noun} loaded"]
        self.assertEqual(lines, expected, report)

    def assert_fails(self, result, lines, report, name, says):
        self.assertEqual(result.returncode, 1, report)
        self.assertEqual(len(lines), 1, report)
        self.assertTrue(lines[0].startswith(f"lef check: {name}: "), report)
        self.assertIn(says, lines[0], report)

    def test_committed_views_load(self):
        self.assert_loads(VIEWS)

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
            self.assert_loads([path])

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
            self.assert_fails(*check(VIEWS[0], tech=tech), tech, "no such file")

    def test_openroad_absent_fails(self):
        folders = os.environ.get("PATH", "").split(os.pathsep)
        path = os.pathsep.join(folder for folder in folders if not shutil.which("openroad", path=folder))
        self.assertIsNone(shutil.which("openroad", path=path))
        with mock.patch.dict(os.environ, {"PATH": path}):
            self.assert_fails(*check(VIEWS[0]), "openroad", "not found on PATH")

    def test_one_bad_file_fails_the_run(self):
        path = CASES / "lef_macro_semicolon.lef"
        result, lines, report = check(VIEWS[0], path)
        self.assertEqual(result.returncode, 1, report)
        self.assertEqual(lines[0], master_line(VIEWS[0]), report)
        self.assertEqual(len(lines), 2, report)
        self.assertTrue(lines[1].startswith(f"lef check: {path}: "), report)


if __name__ == "__main__":
    run_tests()
