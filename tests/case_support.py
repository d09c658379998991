import os
import subprocess
import sys
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# guards against a hung tool, and a time-out fails the case
BUILD_TIMEOUT = 1800


class CaseError(Exception):
    pass


def read_case(path):
    """A case file and its expect table, which holds result = pass or fail and a says text."""
    with open(path, "rb") as stream:
        case = tomllib.load(stream)
    expect = case.get("expect")
    if not isinstance(expect, dict):
        raise CaseError(f"{path.name} has no expect table")
    if expect.get("result") not in ("pass", "fail") or not expect.get("says"):
        raise CaseError(f"{path.name}: expect needs result = pass or fail and a says text")
    return case, expect


def python_exe(check):
    path = os.environ.get("PYTHON_EXE")
    if not path:
        raise CaseError(f"PYTHON_EXE is not set, so the {check} has no interpreter")
    if not os.access(path, os.X_OK):
        raise CaseError(f"PYTHON_EXE {path} is not an executable")
    return path


def run(command, timeout, what):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise CaseError(f"{what}: {error}")
    except subprocess.TimeoutExpired:
        raise CaseError(f"{what}: no answer within {timeout} s")
    return result


def build_library():
    result = run(["cargo", "build", "--release", "-q"], BUILD_TIMEOUT, "cargo build")
    if result.returncode:
        raise CaseError(f"cargo build failed:\n{result.stderr}")


def register_cases(namespace, base, prefix, known_misses):
    """One test class for each tests/cases/PREFIX_*.toml, derived from base, and one that lists them.

    A known miss stays in as an expected failure, so it is printed without failing the run.
    """
    import unittest

    cases = ROOT / "tests" / "cases"

    class CaseListTest(unittest.TestCase):
        def test_cases_present(self):
            names = {path.stem for path in cases.glob(f"{prefix}_*.toml")}
            self.assertTrue(names, f"no {prefix} cases in {cases}")
            for name in known_misses:
                self.assertIn(name, names, f"known miss {name} has no case file")

    namespace["CaseListTest"] = CaseListTest
    for path in sorted(cases.glob(f"{prefix}_*.toml")):
        def test(self):
            self.verdict()

        test.__doc__ = path.read_text().splitlines()[0].lstrip("# ")
        if path.stem in known_misses:
            test = unittest.expectedFailure(test)
        name = "".join(part.title() for part in path.stem.split("_"))
        namespace[name] = type(name, (base,), {"path": path, "test_verdict": test})


def run_tests():
    """Runs the module's tests and exits non-zero on any failure, error, skip or unexpected success."""
    result = unittest.main(module="__main__", verbosity=2, exit=False).result

    # an error in setUpModule is reported against no test, so it adds a failure without a run
    problems = result.failures + result.errors + result.skipped + [(test, "") for test in result.unexpectedSuccesses]
    counted = sum(isinstance(test, unittest.TestCase) for test, _ in problems)
    print(f"{result.testsRun - counted} passed, {len(problems)} failed")
    sys.exit(1 if problems else 0)
