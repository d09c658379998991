#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import statistics
import subprocess
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tb" / "ladder.sp"
CELL = "ladder_w1p41_l2p25_s32"
SEGMENTS = 32
WIDTH = 1.41
LENGTH = 2.25
TEMPERATURE = 27
LIMIT = 0.6
SAMPLES = 40
SPICEINIT = "set num_threads=1\n"
FIGURES = re.compile(r"^(tap_error_pct|middle_error_pct) = (\S+)$", re.MULTILINE)

# res_high_po of the kit's continuous models at tt, widths and lengths in um
HEAD_SHEET = 345.8312
HEAD_WIDTH_EXTRA = 0.1558
HEAD_MISMATCH = 0.063
BODY_SHEET = 325.0
BODY_WIDTH_DELTA = -0.001
BODY_LENGTH_EXTRA = 0.247
BODY_MISMATCH = 0.0206
BODY_TC1 = 0.514e-3
BODY_TC2 = 0.122e-5
BODY_TNOM = 30


def segment():
    """Nominal head and body in ohms and their relative 1 sigma mismatch."""
    width = WIDTH + BODY_WIDTH_DELTA
    length = LENGTH + BODY_LENGTH_EXTRA
    rise = TEMPERATURE - BODY_TNOM
    head = HEAD_SHEET / (width + HEAD_WIDTH_EXTRA)
    body = BODY_SHEET * length / width * (1 + BODY_TC1 * rise + BODY_TC2 * rise**2)
    return head, HEAD_MISMATCH / math.sqrt(WIDTH), body, BODY_MISMATCH / math.sqrt(WIDTH * LENGTH)


def ladders(sigma, trials, seed):
    """Greatest and middle tap errors in percent of the span of random ladders."""
    rng = numpy.random.default_rng(seed)
    resistances = 1 + sigma * rng.standard_normal((trials, SEGMENTS))
    below = numpy.cumsum(resistances, axis=1)[:, :-1] / resistances.sum(axis=1, keepdims=True)
    errors = (below - numpy.arange(1, SEGMENTS) / SEGMENTS) * 100
    return abs(errors).max(axis=1), errors[:, SEGMENTS // 2 - 1]


def deck(seed):
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    taps = " ".join(f"t{k}" for k in range(SEGMENTS + 1))
    bench = BENCH.read_text().rstrip().splitlines()
    if bench[-1].strip().lower() != ".end" or bench.count(".endc") != 1:
        raise SystemExit(f"{BENCH}: no single .endc before .end")
    end = bench.index(".endc")
    lines = [
        f"* schematic ladder under tb/ladder.sp, seed {seed}",
        f".lib {library} {'tt_mm' if seed else 'tt'}",
        f".option seed={seed or 1}",
        f".temp {TEMPERATURE}",
        *bench[1:end],
        "let middle_error_pct = (v(t16) - v(t0) - span/2)/span*100",
        "print middle_error_pct",
        *bench[end:-1],
        f".subckt {CELL} {taps} b",
        *(f"xr{k} t{k - 1} t{k} b sky130_fd_pr__res_high_po w={WIDTH} l={LENGTH}" for k in range(1, SEGMENTS + 1)),
        ".ends",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(work, seed):
    folder = Path(work, f"seed_{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck(seed))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    figures = dict(FIGURES.findall(result.stdout))
    if result.returncode != 0 or len(figures) != 2:
        raise SystemExit(f"seed {seed}: ngspice failed, see {folder / 'run.log'}")
    return seed, float(figures["tap_error_pct"]), float(figures["middle_error_pct"])


def spread(values):
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return f"mean {mean:.4f} %, sigma {sigma:.4f} %, mean + 3 sigma {mean + 3 * sigma:.4f} %", mean + 3 * sigma


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--trials", type=int, default=200000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--seeds", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--work", default="build/ladder_tap_error")
    args = parser.parse_args()

    # hand
    head, head_mismatch, body, body_mismatch = segment()
    sigma = math.hypot(head * head_mismatch, body * body_mismatch) / (head + body)
    middle = sigma / (2 * math.sqrt(SEGMENTS)) * 100
    print(f"segment: head {head:.1f} ohm at {head_mismatch * 100:.2f} %, body {body:.1f} ohm at"
          f" {body_mismatch * 100:.3f} %, {head + body:.1f} ohm at {sigma * 100:.3f} % (1 sigma)")
    print(f"hand, closed form: middle tap sigma {middle:.4f} %")
    greatest, middles = ladders(sigma, args.trials, args.seed)
    text, hand = spread(greatest)
    print(f"hand, {args.trials} ladders: middle tap sigma {numpy.std(middles, ddof=1):.4f} %, greatest tap {text}")
    sets = greatest[: args.trials // SAMPLES * SAMPLES].reshape(-1, SAMPLES)
    estimates = sets.mean(axis=1) + 3 * sets.std(axis=1, ddof=1)
    low, high = numpy.percentile(estimates, [2.5, 97.5])
    print(f"hand, {len(sets)} sets of {SAMPLES}: mean + 3 sigma {low:.4f} % to {high:.4f} % (95 %),"
          f" past {LIMIT} % in {(estimates > LIMIT).sum()}, past 0.5 % in {(estimates > 0.5).sum()}")

    # kit
    seeds = [0, *range(args.first_seed, args.first_seed + args.seeds)]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        results = {seed: (value, centre) for seed, value, centre in pool.map(run, [args.work] * len(seeds), seeds)}
    values = [results[seed][0] for seed in seeds[1:]]
    centres = [results[seed][1] for seed in seeds[1:]]
    text, simulated = spread(values)
    print(f"kit, seed 0 (tt): greatest tap {results[0][0]:.2e} %")
    print(f"kit, seeds {seeds[1]} to {seeds[-1]} (tt_mm, {TEMPERATURE} C): middle tap sigma {statistics.stdev(centres):.4f} %,"
          f" greatest tap {text}")
    print(f"ratio kit/hand: mean + 3 sigma {simulated / hand:.3f}, middle tap sigma"
          f" {statistics.stdev(centres) / middle:.3f}")


if __name__ == "__main__":
    main()
