import math
import re
import subprocess
from pathlib import Path

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class FigureError(Exception):
    pass


def parse_figures(log, names):
    """Each named figure printed once as `name = number`; a figure missing, printed twice or not a number fails."""
    values, problems = {}, []
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=(.*)", line)
        if not match or match[1] not in names:
            continue
        name, text = match[1], match[2].strip()
        if name in values:
            problems.append(f"{name} printed twice")
        values[name] = None
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            problems.append(f"{name} is not a number: {text!r}")
            continue
        values[name] = float(text)
    problems += [f"{name} missing" for name in names if name not in values]
    if problems:
        raise FigureError("; ".join(problems))
    return values


def simulate(work, folder, deck):
    """Runs a deck in work/folder with one ngspice thread and returns the exit code and the log."""
    folder = Path(work) / folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return result.returncode, log


def measure(work, folder, deck, parse):
    """The figures that `parse` reads from the log, where ngspice exited cleanly and printed no error, and the log."""
    code, log = simulate(work, folder, deck)
    problems = [f"ngspice exited with {code}"] if code else []
    problems += [line.strip() for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    try:
        figures = parse(log)
    except FigureError as error:
        problems.append(str(error))
    if problems:
        raise FigureError(f"{folder}: " + "; ".join(problems))
    return figures, log
