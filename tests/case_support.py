import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# guards against a hung tool, and a time-out fails the case
BUILD_TIMEOUT = 1800


class CaseError(Exception):
    pass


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
