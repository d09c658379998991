#!/usr/bin/env python3
import re
import shutil
import unittest
from pathlib import Path

from case_support import BUILD_TIMEOUT, CaseError, build_library, python_exe, read_case, register_cases, run

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "window_check.py"
EDIT = ROOT / "tests" / "window_edit.py"
WORK = ROOT / "build" / "window_cases"

# guards against a hung tool, and a time-out fails the case
RUN_TIMEOUT = 300

KNOWN_MISSES = {
    "window_slits": "the exposed area counts openings of any width in full, so a well under a metal grating "
                    "whose slits are far narrower than a wavelength passes on the slits' area",
}

WELL_LINE = re.compile(r"^window check: (\(.*\)-\(.*\)) um: exposed (\d+\.\d\d) um2 of (\d+\.\d\d) um2$", re.M)
SUMMARY = re.compile(r"^window check: (\d+) wells?, least exposed (\d+\.\d\d) um2 \(at least (\S+)\)$", re.M)


def load_case(path):
    case, expect = read_case(path)
    if "pixel" not in case and expect.get("gds") not in ("missing", "garbled"):
        raise CaseError(f"{path.name} has no pixel to draw and names no missing or garbled GDS")
    if expect.get("description") == "written" and "light_area" not in expect:
        raise CaseError(f"{path.name}: a written description needs a light_area")
    return case, expect


def edits_of(expect):
    edit = expect.get("edit", [])
    return [edit] if isinstance(edit, str) else list(edit)


def prepare_gds(path, case, expect, folder):
    cell = expect.get("cell", "column" if "column" in case else "pixel")
    gds = folder / "gds" / f"{cell}.gds"
    if expect.get("gds") == "missing":
        return gds, cell
    if expect.get("gds") == "garbled":
        gds.parent.mkdir(parents=True)
        gds.write_text("HEADER 600\nthis is not a stream\n")
        return gds, cell

    name = path.stem
    command = ["cargo", "run", "--release", "-q", "--", "build", str(path), "--out", str(folder)]
    result = run(command, BUILD_TIMEOUT, f"cargo run for {name}")
    if result.returncode:
        raise CaseError(f"the library cannot draw {name}:\n{result.stdout}{result.stderr}")
    if not gds.is_file():
        raise CaseError(f"the library wrote no {gds}")

    for edit in edits_of(expect):
        operation, _, value = edit.partition(" ")
        if operation == "truncate":
            data = gds.read_bytes()
            gds.write_bytes(data[: int(value)])
            continue
        command = [python_exe("window check"), str(EDIT), str(gds), cell] + edit.split()
        result = run(command, RUN_TIMEOUT, f"edit {edit} of {name}")
        if result.returncode:
            raise CaseError(f"edit {edit} of {name} failed:\n{result.stderr}")
    return gds, cell


def prepare_description(path, expect, folder):
    """The description for the check, and the --least-um2 arguments that go with it."""
    kind = expect.get("description", "case")
    if kind == "missing":
        return folder / "absent.toml", least_arguments(expect)
    if kind == "garbled":
        description = folder / "garbled.toml"
        description.write_text("[[pixel]\nlight_area = = 3\n")
        return description, least_arguments(expect)
    if kind == "written":
        description = folder / "description.toml"
        description.write_text(f"[[pixel]]\nlight_area = {expect['light_area']!r}\n")
        return description, []
    if kind == "two_areas":
        description = folder / "description.toml"
        first, second = expect["light_areas"]
        description.write_text(f"[[pixel]]\nlight_area = {first!r}\n\n[[pixel]]\nlight_area = {second!r}\n")
        return description, []
    if kind == "case":
        return path, least_arguments(expect)
    raise CaseError(f"{path.name}: description {kind} is none of case, written, two_areas, missing, garbled")


def least_arguments(expect):
    if "light_area" not in expect:
        return []
    return ["--least-um2", repr(float(expect["light_area"]))]


def setUpModule():
    python_exe("window check")
    build_library()


class WindowCase(unittest.TestCase):
    path = None

    # drawing, editing and running the check happen here, so that an error on
    # the way fails a known miss too instead of passing as its expected failure
    def setUp(self):
        self.case, self.expect = load_case(self.path)
        self.folder = WORK / self.path.stem
        shutil.rmtree(self.folder, ignore_errors=True)
        self.folder.mkdir(parents=True)
        gds, cell = prepare_gds(self.path, self.case, self.expect, self.folder)
        description, least = prepare_description(self.path, self.expect, self.folder)
        top = self.expect.get("top", cell)

        command = [python_exe("window check"), str(CHECK), str(gds), top, str(description)] + least
        self.result = run(command, RUN_TIMEOUT, f"window check of {self.path.stem}")
        self.output = self.result.stdout + self.result.stderr
        self.report = f"{self.path.stem}: exit {self.result.returncode}, files in {self.folder}\n{self.output}"
        if "Traceback" in self.output:
            raise CaseError(f"the window check crashed\n{self.report}")

    def verdict(self):
        self.assertIn(self.expect["says"].lower(), self.output.lower(), self.report)
        if self.expect["result"] == "pass":
            self.assertEqual(self.result.returncode, 0, self.report)
            self.assertRegex(self.result.stdout, SUMMARY, self.report)
            self.assertNotRegex(self.result.stdout, r"(?m)^window check: well ", self.report)
        else:
            self.assertNotEqual(self.result.returncode, 0, self.report)
        self.figures()
        shutil.rmtree(self.folder)

    def figures(self):
        wanted = {key: self.expect[key] for key in ("wells", "least", "covered") if key in self.expect}
        if not wanted:
            return
        summary = SUMMARY.search(self.result.stdout)
        self.assertIsNotNone(summary, f"no summary line\n{self.report}")
        wells = WELL_LINE.findall(self.result.stdout)
        self.assertEqual(len(wells), int(summary.group(1)), f"well lines and summary disagree\n{self.report}")
        if "wells" in wanted:
            self.assertEqual(int(summary.group(1)), wanted["wells"], self.report)
        if "least" in wanted:
            self.assertAlmostEqual(float(summary.group(2)), wanted["least"], delta=0.005, msg=self.report)
        if "covered" in wanted:
            # the covered well is the only one to fail, and it is the first or last along the column
            position = {"first": 0, "last": len(wells) - 1}[wanted["covered"]]
            box = wells[position][0]
            self.assertEqual(float(wells[position][1]), float(summary.group(2)), self.report)
            failing = re.findall(r"(?m)^window check: well (\(.*\)-\(.*\)) um: ", self.result.stdout)
            self.assertEqual(set(failing), {box}, self.report)


register_cases(globals(), WindowCase, "window", KNOWN_MISSES)


if __name__ == "__main__":
    unittest.main(verbosity=2)
