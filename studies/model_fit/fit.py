#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/column.toml"
BENCH = "model"
PARAMETERS = ROOT / "models" / "pixel_params.spice"
OSDI = ROOT / "build" / "pixel.osdi"

POINTS = 113
SWEEP = "dc vcentre -11.2 11.2 0.2"
SPANS = {"mean": (2.95, 3.05), "median": (2.2, 3.8)}

# the search works on kappa, log ispec, voffset in mV and 1/vearly, from a fixed start
SEARCH = [
    ("kappa", 0.6, 0.1, lambda x: x),
    ("ispec", math.log(1e-6), 0.7, math.exp),
    ("voffset", 0.0, 1.0, lambda x: x * 1e-3),
    ("vearly", 0.03, 0.005, lambda x: 1 / x),
]
START = {"beta": 14.0, "rsegment": 1600.0}
ORDER = ["kappa", "beta", "voffset", "ispec", "vearly", "rsegment"]


class FitError(Exception):
    pass


def signoff_sim(out):
    """The model bench at tt through signoff, which writes the deck that the fit takes apart."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--samples", "0", "-j", "1", "--out", str(out)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "sim.log").write_text(f"$ {' '.join(command)}\n{run.stdout}{run.stderr}")
    match = re.search(r"^model tt: mean_error_pct=(\S+), median_error_pct=(\S+)$", run.stdout, re.M)
    if run.returncode not in (0, 1) or not match:
        raise FitError(f"signoff sim printed no model figures, see {out / 'sim.log'}")
    return float(match[1]), float(match[2])


def body(out):
    """The assembled deck up to its control section, and the start-up file that signoff wrote for it."""
    deck = out / "spec" / BENCH / "tt" / "run.sp"
    lines = deck.read_text().splitlines()
    if ".control" not in lines:
        raise FitError(f"{deck} holds no control section")
    control = "\n".join(lines[lines.index(".control"):])
    if control.count(SWEEP) != 2 or "alter vlow dc = 2.2" not in control or "alter vhigh dc = 3.8" not in control:
        raise FitError(f"{deck} sweeps otherwise than the fit")
    cells = f'.include "{deck.parent / "cells.spice"}"'
    return [cells if line == ".include cells.spice" else line for line in lines[:lines.index(".control")]], out / "spice"


def reference_deck(lines):
    kept, inside = [], False
    for line in lines:
        inside = inside or line.lower().startswith(".subckt column_model")
        if not inside and not line.startswith("xmodel ") and not re.match(r"bph\d+_model ", line):
            kept.append(line)
        inside = inside and not line.lower().startswith(".ends")
    if not any(line.startswith("xdut ") for line in kept):
        raise FitError("the deck holds no extracted column")
    return kept + control("out")


def model_deck(lines):
    kept = [line for line in lines if not line.lower().startswith(".include")
            and not line.startswith("xdut ") and not re.match(r"bph\d+ ", line)]
    if not any(line.lower().startswith(".subckt column_model") for line in kept):
        raise FitError("the deck holds no model column")
    return kept + control("out_model")


def control(node):
    sweeps = []
    for mode, (low, high) in SPANS.items():
        sweeps += [f"alter vlow dc = {low}", f"alter vhigh dc = {high}", SWEEP,
                   f"wrdata {mode}.txt v({node}) i(vdd) i(vlow)", "destroy all"]
    return [".control", "set wr_singlescale", *sweeps, ".endc", ".end"]


def simulate(folder, deck, init):
    """One ngspice run on one thread in its own folder, giving OUT and the two supply currents of each sweep."""
    folder.mkdir(parents=True, exist_ok=True)
    for mode in SPANS:
        (folder / f"{mode}.txt").unlink(missing_ok=True)
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    failures = [line for line in (run.stdout + run.stderr).splitlines() if line.lstrip().lower().startswith("error")]
    if run.returncode or failures:
        raise FitError(f"ngspice failed in {folder}: {failures[:2] or run.returncode}")
    data = {}
    for mode in SPANS:
        path = folder / f"{mode}.txt"
        table = numpy.loadtxt(path, ndmin=2) if path.exists() else numpy.empty((0, 4))
        if table.shape != (POINTS, 4):
            raise FitError(f"{path}: {table.shape[0]} points, expected {POINTS}")
        data[mode] = {"out": table[:, 1], "supply": -table[:, 2], "ladder": table[:, 3]}
    return data


def errors(model, reference):
    """Each sweep's greatest difference of OUT, in percent of the span."""
    return {mode: float(numpy.max(abs(model[mode]["out"] - reference[mode]["out"]))) / (high - low) * 100
            for mode, (low, high) in SPANS.items()}


def parameter_line(values):
    return ".param " + " ".join(f"pixel_{name}={values[name]:.6g}" for name in ORDER)


def nelder_mead(cost, start, steps, iterations):
    """A plain Nelder-Mead search, stopped after a fixed number of iterations."""
    simplex = [numpy.array(start, float)] + [numpy.array(start, float) + step * numpy.eye(len(start))[k]
                                             for k, step in enumerate(steps)]
    values = [cost(point) for point in simplex]
    for _ in range(iterations):
        order = numpy.argsort(values)
        simplex, values = [simplex[k] for k in order], [values[k] for k in order]
        centre = numpy.mean(simplex[:-1], axis=0)
        reflected = 2 * centre - simplex[-1]
        value = cost(reflected)
        if value < values[0]:
            expanded = 3 * centre - 2 * simplex[-1]
            grown = cost(expanded)
            simplex[-1], values[-1] = (expanded, grown) if grown < value else (reflected, value)
        elif value < values[-2]:
            simplex[-1], values[-1] = reflected, value
        else:
            contracted = (centre + simplex[-1]) / 2
            shrunk = cost(contracted)
            if shrunk < values[-1]:
                simplex[-1], values[-1] = contracted, shrunk
            else:
                for k in range(1, len(simplex)):
                    simplex[k] = (simplex[0] + simplex[k]) / 2
                    values[k] = cost(simplex[k])
    best = int(numpy.argmin(values))
    return simplex[best], values[best]


def write_parameters(values, figures):
    text = ["* generated by studies/model_fit/fit.py from the extracted column at tt, do not edit",
            f"* greatest error of OUT: {figures['mean']:.3f} % of the 100 mV span, "
            f"{figures['median']:.3f} % of the 1.6 V span"]
    text += [f".param pixel_{name}={values[name]:.6g}" for name in ORDER]
    PARAMETERS.write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--iterations", type=int, default=150)
    parser.add_argument("--rounds", type=int, default=4)
    parser.add_argument("--out", default="build/model_fit")
    args = parser.parse_args()
    began = time.monotonic()

    if not OSDI.exists():
        raise FitError(f"{OSDI.relative_to(ROOT)} is missing, run make model first")
    work = ROOT / args.out
    shutil.rmtree(work, ignore_errors=True)
    (work / "before").mkdir(parents=True)

    # the deck as signoff assembles it at tt, split into the two columns
    before = signoff_sim(work / "before")
    lines, init = body(work / "before")
    reference = simulate(work / "reference", reference_deck(lines), init)
    model_lines = model_deck(lines)
    runs = []

    def run_model(values, folder="model"):
        runs.append(folder)
        deck = model_lines[:-1] + [parameter_line(values), ".end"]
        return simulate(work / folder, deck, init)

    # beta and the segment scale the supply and ladder currents, which the model draws in exact proportion
    values = dict(START, **{name: convert(start) for name, start, _, convert in SEARCH})
    first = run_model(values, "start")
    supply = sum(reference[mode]["supply"].sum() for mode in SPANS) / sum(first[mode]["supply"].sum() for mode in SPANS)
    ladder = sum(first[mode]["ladder"].sum() for mode in SPANS) / sum(reference[mode]["ladder"].sum() for mode in SPANS)
    values["beta"] = (START["beta"] + 1) * supply - 1
    values["rsegment"] = START["rsegment"] * ladder

    def cost(point):
        trial = dict(values, **{name: convert(x) for (name, *_, convert), x in zip(SEARCH, point)})
        if not 0 < trial["kappa"] <= 1 or point[3] <= 0:
            return math.inf
        return max(errors(run_model(trial), reference).values())

    # a minimax cost has ridges on which a simplex stalls, so the search starts afresh from its best point
    point = [start for _, start, _, _ in SEARCH]
    for _ in range(args.rounds):
        point, _ = nelder_mead(cost, point, [step for _, _, step, _ in SEARCH], args.iterations)
    values.update({name: convert(x) for (name, *_, convert), x in zip(SEARCH, point)})
    figures = errors(run_model(values, "fitted"), reference)
    write_parameters(values, figures)

    # the committed bench on the new parameters, as signoff judges it
    (work / "after").mkdir()
    after = signoff_sim(work / "after")

    print(f"before the fit (signoff sim): mean_error_pct {before[0]:.4f}, median_error_pct {before[1]:.4f}")
    for name in ORDER:
        print(f"{name} = {values[name]:.6g}")
    print(f"fit, {args.rounds} rounds of {args.iterations} iterations, {len(runs)} model runs: mean {figures['mean']:.4f} %, median {figures['median']:.4f} %")
    print(f"after the fit (signoff sim): mean_error_pct {after[0]:.4f}, median_error_pct {after[1]:.4f}")
    print(f"wrote {PARAMETERS.relative_to(ROOT)} in {time.monotonic() - began:.0f} s")
    if any(abs(figure - judged) > 1e-3 for figure, judged in zip(figures.values(), after)):
        raise FitError("signoff sim disagrees with the fit's own runs")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FitError as error:
        sys.exit(f"fit.py: {error}")
