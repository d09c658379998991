#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = "signoff/characterisation.toml"
BENCH = "span"
WORK = ROOT / "build" / "characterisation"
DATA = ROOT / "doc" / "data"

PIXELS = 32
COMMON = 3.0
POINTS = 201
START = -20.0
STEP = 0.2
CENTRAL = range(44, 157)

SPANS = [0.1, 0.2, 0.4, 0.8, 1.6]
MEAN_SPAN = 0.1
MEDIAN_SPAN = 1.6
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PHOTOCURRENTS = [0.5e-9, 1e-9, 2e-9, 4e-9, 8e-9]
SUPPLIES = [4.5, 5.0, 5.5]
PROCESS_CORNERS = ["tt", "ss_27", "ff_27"]
SAMPLES = 10

FIGURES = ("slope", "offset_px", "deviation_pct", "ladder_span", "supply")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
DECK_SLOPE_TOLERANCE = 1e-4


class MeasureError(Exception):
    pass


# measures

def positions():
    return [START + STEP * index for index in range(POINTS)]


def parse_run(log):
    figures, points, problems = {}, {}, []
    for line in log.splitlines():
        if line.lstrip().lower().startswith("error"):
            problems.append(line.strip())
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=(.*)", line)
        if not match:
            continue
        name, text = match[1], match[2].strip()
        point = re.fullmatch(r"out_px_(\d+)", name)
        if not point and name not in FIGURES:
            continue
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            problems.append(f"{name} is not a number: {text!r}")
            continue
        store, key = (points, int(point[1])) if point else (figures, name)
        if key in store:
            problems.append(f"{name} printed twice")
        store[key] = float(text)
    problems += [f"{name} missing" for name in FIGURES if name not in figures]
    missing = [index for index in range(POINTS) if index not in points]
    extra = [index for index in points if index >= POINTS]
    if missing:
        problems.append(f"{len(missing)} sweep points missing, first out_px_{missing[0]}")
    if extra:
        problems.append(f"sweep point out_px_{extra[0]} past the last of {POINTS}")
    if problems:
        raise MeasureError("; ".join(problems))
    figures["out_px"] = [points[index] for index in range(POINTS)]
    return figures


def fit_line(xs, ys):
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError(f"a line needs two or more points of x and y, got {len(xs)} and {len(ys)}")
    x_mean = sum(xs) / len(xs)
    y_mean = sum(ys) / len(ys)
    spread = sum((x - x_mean) ** 2 for x in xs)
    if spread == 0:
        raise MeasureError("every point has the same x")
    slope = sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / spread
    return slope, y_mean - slope * x_mean


def residuals_pct(xs, ys):
    slope, offset = fit_line(xs, ys)
    return [(y - slope * x - offset) / PIXELS * 100 for x, y in zip(xs, ys)]


def greatest_difference(curves):
    if len(curves) < 2:
        raise MeasureError("a difference needs two or more curves")
    lengths = {len(curve) for curve in curves}
    if len(lengths) != 1 or 0 in lengths:
        raise MeasureError(f"the curves have unequal or no points: {sorted(lengths)}")
    return [max(values) - min(values) for values in zip(*curves)]


def central_fit(run):
    xs = [positions()[index] for index in CENTRAL]
    ys = [run["out_px"][index] for index in CENTRAL]
    slope, offset = fit_line(xs, ys)
    if abs(slope - run["slope"]) > DECK_SLOPE_TOLERANCE:
        raise MeasureError(f"the fitted slope {slope:.6f} differs from the deck's {run['slope']:.6f}")
    deviation = max(abs(value) for value in residuals_pct(xs, ys))
    return slope, offset, deviation


# runs

def last_parameters(deck):
    values = {}
    for line in deck.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                values[name.lower()] = value
        match = re.match(r"\.option\s+seed\s*=\s*(\d+)", line, re.IGNORECASE)
        if match:
            values["seed"] = match[1]
    return values


class Job:
    def __init__(self, item, corner, at=None, samples=0):
        self.item, self.corner, self.at, self.samples = item, corner, at or {}, samples
        self.name = corner + ("_samples" if samples else "")
        self.folder = WORK / item / self.name

    def command(self):
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", self.corner,
                   "--samples", str(self.samples), "-j", "1", "--out", str(self.folder.relative_to(ROOT))]
        for name, values in self.at.items():
            command += ["--at", f"{name}=" + ",".join(f"{value:g}" for value in values)]
        return command

    def expected(self):
        combinations = [{}]
        for name, values in self.at.items():
            combinations = [dict(known, **{name: value}) for known in combinations for value in values]
        if self.samples:
            return [dict(known, seed=seed) for known in combinations for seed in range(1, self.samples + 1)]
        return combinations

    def run(self):
        result = subprocess.run(self.command(), cwd=ROOT, capture_output=True, text=True)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "sim.log").write_text(result.stdout + result.stderr)
        if result.returncode:
            raise MeasureError(f"{self.folder / 'sim.log'}: signoff sim exited with {result.returncode}")
        runs = []
        for deck in sorted((self.folder / "spec" / BENCH).glob("*/run.sp")):
            log = deck.parent / "run.log"
            if not log.exists():
                raise MeasureError(f"{log} missing")
            try:
                figures = parse_run(log.read_text())
            except MeasureError as error:
                raise MeasureError(f"{log}: {error}") from None
            runs.append((last_parameters(deck.read_text()), figures, log))
        return self.match(runs)

    def match(self, runs):
        found = []
        for wanted in self.expected():
            hits = [(figures, log) for values, figures, log in runs if agrees(values, wanted)]
            if len(hits) != 1:
                raise MeasureError(f"{self.folder}: {len(hits)} runs for {wanted or 'the nominal point'}")
            figures, log = hits[0]
            if "span" in wanted and abs(figures["ladder_span"] - wanted["span"]) > 1e-9:
                raise MeasureError(f"{log}: ladder span {figures['ladder_span']} V, not {wanted['span']} V")
            if "vdd" in wanted and abs(figures["supply"] - wanted["vdd"]) > 1e-9:
                raise MeasureError(f"{log}: supply {figures['supply']} V, not {wanted['vdd']} V")
            found.append((wanted, figures))
        if len(runs) != len(found):
            raise MeasureError(f"{self.folder}: {len(runs)} runs where {len(found)} were asked for")
        return found


def agrees(values, wanted):
    for name, value in wanted.items():
        if name not in values:
            return False
        if name == "seed":
            if int(values[name]) != value:
                return False
        elif not math.isclose(float(values[name]), value, rel_tol=1e-9):
            return False
    return True


def run_jobs(jobs, workers):
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: job.run(), jobs))
    return {(job.corner, job.samples > 0): result for job, result in zip(jobs, results)}


# items

def span_family(corners, workers):
    jobs = [Job("span_family", corner, {"span": SPANS}) for corner in corners]
    rows = []
    for (corner, _), runs in run_jobs(jobs, workers).items():
        for wanted, figures in runs:
            slope, offset, deviation = central_fit(figures)
            rows.append([corner, f"{wanted['span'] * 1000:.0f}", f"{slope:.5f}", f"{offset:.4f}", f"{deviation:.4f}"])
    header = ["corner", "span_mv", "slope", "offset_px", "deviation_pct"]
    notes = [f"line fitted to OUT in pixels over the central 70 % (-11.2 to 11.2 pixels), 2 nA; "
             f"theory: mean 0.5, median 32/38 = {32 / 38:.4f}"]
    return header, rows, notes


def single_sweep(corners, workers):
    corner = "tt" if "tt" in corners else corners[0]
    runs = run_jobs([Job("single_sweep", corner, {"span": [MEAN_SPAN, MEDIAN_SPAN]})], workers)
    curves = {wanted["span"]: figures["out_px"] for wanted, figures in runs[(corner, False)]}
    header = ["centre_px", "out_v_100mv", "out_v_1600mv", "out_px_100mv", "out_px_1600mv"]
    rows = []
    for index, centre in enumerate(positions()):
        mean, median = curves[MEAN_SPAN][index], curves[MEDIAN_SPAN][index]
        rows.append([f"{centre:.1f}", f"{COMMON + mean * MEAN_SPAN / PIXELS:.7f}",
                     f"{COMMON + median * MEDIAN_SPAN / PIXELS:.6f}", f"{mean:.5f}", f"{median:.5f}"])
    notes = [f"{corner}, 2 nA, ladder about 3.0 V; the column spans -16 to 16 pixels; "
             "out_px = (V(OUT) - 3.0 V)*32/span"]
    return header, rows, notes


def error_curves(corners, workers):
    sample_corner = "tt" if "tt" in corners else corners[0]
    jobs = [Job("error_curves", corner, {"span": [MEAN_SPAN]}) for corner in corners]
    jobs.append(Job("error_curves", sample_corner, {"span": [MEAN_SPAN]}, samples=SAMPLES))
    results = run_jobs(jobs, workers)
    xs = [positions()[index] for index in CENTRAL]

    def family(keys):
        outputs, residuals = [], []
        for label, figures in keys:
            central_fit(figures)
            ys = [figures["out_px"][index] for index in CENTRAL]
            outputs.append(ys)
            residuals.append((label, residuals_pct(xs, ys)))
        raw = [value / PIXELS * 100 for value in greatest_difference(outputs)] if len(outputs) > 1 else None
        spread = greatest_difference([curve for _, curve in residuals]) if len(residuals) > 1 else None
        return residuals, spread, raw

    corner_curves = [(corner, results[(corner, False)][0][1]) for corner in corners]
    sample_curves = [(f"seed_{wanted['seed']}", figures) for wanted, figures in results[(sample_corner, True)]]
    columns = [("centre_px", [f"{x:.1f}" for x in xs])]
    for name, curves in (("corners", corner_curves), ("samples", sample_curves)):
        residuals, spread, raw = family(curves)
        columns += [(f"residual_pct_{label}", [f"{value:.5f}" for value in curve]) for label, curve in residuals]
        if spread:
            columns.append((f"spread_pct_{name}", [f"{value:.5f}" for value in spread]))
            columns.append((f"output_spread_pct_{name}", [f"{value:.5f}" for value in raw]))
    header = [name for name, _ in columns]
    rows = [list(values) for values in zip(*(values for _, values in columns))]
    notes = ["100 mV span, 2 nA; residual from each curve's own line over the central 70 %, in % of the span; "
             f"spread: greatest difference between any two residual curves; output_spread: the same on OUT; "
             f"samples: {SAMPLES} mismatch samples at {sample_corner}, seeds 1 to {SAMPLES}"]
    return header, rows, notes


def light_band(corners, workers):
    jobs = [Job("light_band", corner, {"photocurrent": PHOTOCURRENTS, "span": [MEAN_SPAN, MEDIAN_SPAN]})
            for corner in corners]
    slopes = {}
    for (corner, _), runs in run_jobs(jobs, workers).items():
        for wanted, figures in runs:
            slopes[(corner, wanted["photocurrent"], wanted["span"])] = central_fit(figures)[0]
    rows = [[corner, f"{current * 1e9:g}", f"{slopes[(corner, current, MEAN_SPAN)]:.5f}",
             f"{slopes[(corner, current, MEDIAN_SPAN)]:.5f}"]
            for corner in corners for current in PHOTOCURRENTS]
    header = ["corner", "photocurrent_na", "mean_slope", "median_slope"]
    notes = ["mean_slope at a 100 mV span, median_slope at 1.6 V, central 70 %; the corners are specified at 2 nA"]
    return header, rows, notes


def offset_supply(corners, workers):
    processes = {corner.split("_")[0] for corner in corners}
    chosen = [corner for corner in PROCESS_CORNERS if corner.split("_")[0] in processes]
    jobs = [Job("offset_supply", corner, {"vdd": SUPPLIES, "span": [MEAN_SPAN]}) for corner in chosen]
    rows = []
    for (corner, _), runs in run_jobs(jobs, workers).items():
        for wanted, figures in runs:
            slope, offset, _ = central_fit(figures)
            rows.append([corner, corner.split("_")[0], f"{wanted['vdd']:.1f}", f"{offset:.4f}", f"{slope:.5f}"])
    header = ["corner", "process", "vdd_v", "mean_offset_px", "mean_slope"]
    notes = ["100 mV span, 2 nA, 27 C, typical passives; mean_offset_px is the intercept of the line over the central 70 %"]
    return header, rows, notes


ITEMS = {
    "span_family": span_family,
    "single_sweep": single_sweep,
    "error_curves": error_curves,
    "light_band": light_band,
    "offset_supply": offset_supply,
}


# provenance

# the commit is taken once, before the first data file is written, so the later files are not marked dirty
def commit():
    if COMMIT:
        return COMMIT[0]
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise MeasureError("no git commit to name: " + head.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    COMMIT.append(head.stdout.strip() + ("-dirty" if dirty else ""))
    return COMMIT[0]


COMMIT = []


def write_csv(path, command, header, rows, notes):
    lines = [f"# {command} at commit {commit()}"] + [f"# {note}" for note in notes]
    lines.append(",".join(header))
    lines += [",".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, help="signoff sim runs at once, one core each")
    parser.add_argument("--only", default=",".join(ITEMS), help="items, with commas between them")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners of the specification to run; tt alone checks the runs end to end")
    parser.add_argument("--data", default=str(DATA.relative_to(ROOT)), help="folder for the CSV files")
    args = parser.parse_args()

    items = args.only.split(",")
    corners = args.corners.split(",")
    unknown = [item for item in items if item not in ITEMS] + [corner for corner in corners if corner not in CORNERS]
    if unknown or args.jobs < 1:
        parser.error(f"unknown items or corners {unknown}, or --jobs below 1")
    if not (ROOT / "build" / "gds" / "column.gds").exists():
        sys.stderr.write("build/gds/column.gds is missing, run make build first\n")
        return 1

    command = "python3 studies/characterisation/characterisation.py " + " ".join(sys.argv[1:])
    data = ROOT / args.data
    data.mkdir(parents=True, exist_ok=True)
    status = 0
    for item in items:
        started = time.monotonic()
        try:
            header, rows, notes = ITEMS[item](corners, args.jobs)
        except MeasureError as error:
            sys.stderr.write(f"{item}: {error}\n")
            status = 1
            continue
        write_csv(data / f"{item}.csv", command.strip(), header, rows, notes)
        print(f"{item}: {len(rows)} rows in {data / (item + '.csv')}, {time.monotonic() - started:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
