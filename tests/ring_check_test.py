#!/usr/bin/env python3
import shutil
import unittest
from pathlib import Path

from case_support import BUILD_TIMEOUT, CaseError, build_library, python_exe, read_case, register_cases, run

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "checks" / "ring_check.py"
EDIT = ROOT / "tests" / "ring_edit.py"
WORK = ROOT / "build" / "ring_cases"

# guards against a hung tool, and a time-out fails the case
RUN_TIMEOUT = 300

KNOWN_MISSES = {
    "ring_li_islands": "a licon under li counts as a contact whether or not li joins it to the next cut, "
                       "so a ring whose cuts sit on separate li pads passes",
}


def load_case(path):
    case, expect = read_case(path)
    ring_case = case.get("ring_case")
    if ring_case is not None and ring_case.get("name") != path.stem:
        raise CaseError(f"{path.name}: ring_case name {ring_case.get('name')!r} is not the file name")
    if ring_case is None and expect.get("gds") not in ("missing", "garbled"):
        raise CaseError(f"{path.name} has no ring_case to draw and names no missing or garbled GDS")
    return case, expect


def prepare(path, expect, folder):
    name = path.stem
    gds = folder / "gds" / f"{name}.gds"
    if expect.get("gds") == "missing":
        return gds
    if expect.get("gds") == "garbled":
        gds.parent.mkdir(parents=True)
        gds.write_text("HEADER 600\nthis is not a stream\n")
        return gds

    command = ["cargo", "run", "--release", "-q", "--", "build", str(path), "--out", str(folder)]
    result = run(command, BUILD_TIMEOUT, f"cargo run for {name}")
    if result.returncode:
        raise CaseError(f"the library cannot draw {name}:\n{result.stdout}{result.stderr}")
    if not gds.is_file():
        raise CaseError(f"the library wrote no {gds}")

    edit = expect.get("edit")
    if edit:
        operation, _, value = edit.partition(" ")
        if operation == "truncate":
            data = gds.read_bytes()
            gds.write_bytes(data[: int(value)])
        else:
            command = [python_exe("ring check"), str(EDIT), str(gds), name, operation, value or "-"]
            result = run(command, RUN_TIMEOUT, f"edit {edit} of {name}")
            if result.returncode:
                raise CaseError(f"edit {edit} of {name} failed:\n{result.stderr}")
    return gds


def setUpModule():
    python_exe("ring check")
    build_library()


class RingCase(unittest.TestCase):
    path = None

    # drawing, editing and running the check happen here, so that an error on
    # the way fails a known miss too instead of passing as its expected failure
    def setUp(self):
        self.case, self.expect = load_case(self.path)
        self.folder = WORK / self.path.stem
        shutil.rmtree(self.folder, ignore_errors=True)
        self.folder.mkdir(parents=True)
        gds = prepare(self.path, self.expect, self.folder)
        top = self.expect.get("top", self.path.stem)

        command = [python_exe("ring check"), str(CHECK), str(gds), top]
        self.result = run(command, RUN_TIMEOUT, f"ring check of {self.path.stem}")
        self.output = self.result.stdout + self.result.stderr
        self.report = f"{self.path.stem}: exit {self.result.returncode}, files in {self.folder}\n{self.output}"
        if "Traceback" in self.output:
            raise CaseError(f"the ring check crashed\n{self.report}")

    def verdict(self):
        self.assertIn(self.expect["says"].lower(), self.output.lower(), self.report)
        if self.expect["result"] == "pass":
            self.assertEqual(self.result.returncode, 0, self.report)
            self.assertRegex(self.result.stdout, r"(?m)^ring check: \d+ devices?, all enclosed$", self.report)
        else:
            self.assertNotEqual(self.result.returncode, 0, self.report)
            self.assertNotIn("all enclosed", self.output, self.report)
        shutil.rmtree(self.folder)


register_cases(globals(), RingCase, "ring", KNOWN_MISSES)


if __name__ == "__main__":
    unittest.main(verbosity=2)
