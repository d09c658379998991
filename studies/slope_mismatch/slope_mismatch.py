#!/usr/bin/env python3
"""Mean-mode slope of the schematic column under mismatch at tt, ss_hot and ff_cold.

The deck writer and the line fit are adapted from the shared column sizing study
(shared/studies/column_sizing/sizing.py). Sample 0 at each corner is the nominal
deck, samples 1 to N use the kit's mismatch section of the same process.
"""
import argparse
import concurrent.futures
import os
import statistics
import subprocess
from pathlib import Path

import numpy

PIXELS = 32
STIMULUS = 6
COMMON = 3.0
SPAN = 0.1
LIMITS = (0.45, 0.55)
CORNERS = {"tt": ("tt", 27, 5.0), "ss_hot": ("ss", 85, 5.5), "ff_cold": ("ff", -40, 4.5)}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def deck(args, process, temp, vdd, seed, data):
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    lines = [
        f"* slope mismatch {process} {temp} {vdd} seed {seed}",
        f".lib {library} {process}{'_mm' if seed else ''}",
        f".option seed={seed or 1}",
        f".temp {temp}",
        ".subckt pixel in out vdd vss ph",
        f"xm1 mirror in tail vss sky130_fd_pr__nfet_g5v0d10v5 w={args.wn} l={args.ln}",
        f"xm2 out out tail vss sky130_fd_pr__nfet_g5v0d10v5 w={args.wn} l={args.ln}",
        f"xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={args.wp} l={args.lp}",
        f"xm4 out mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={args.wp} l={args.lp}",
        "xq1 vss ph tail sky130_fd_pr__pnp_05v5_W0p68L0p68",
        ".ends",
        f"vdd vdd 0 {vdd}",
        f"vlo ladder0 0 {COMMON - SPAN / 2}",
        f"vhi ladder{PIXELS} 0 {COMMON + SPAN / 2}",
        "vposition position 0 0",
    ]

    # ladder halves
    half = args.rl / 2
    for n in range(PIXELS):
        lines.append(f"xra{n} ladder{n} tap{n} 0 sky130_fd_pr__res_high_po w={args.rw} l={half}")
        lines.append(f"xrb{n} tap{n} ladder{n + 1} 0 sky130_fd_pr__res_high_po w={args.rw} l={half}")

    # stimulus and pixels
    for n in range(PIXELS):
        centre = n - (PIXELS - 1) / 2
        cover = (f"max(0, min({centre + 0.5}, v(position)+{STIMULUS / 2})"
                 f" - max({centre - 0.5}, v(position)-{STIMULUS / 2}))")
        lines.append(f"bph{n} ph{n} 0 i = {args.photocurrent}*(1 + {PIXELS / STIMULUS}*{cover})")
        lines.append(f"x{n} tap{n} out vdd 0 ph{n} pixel")

    reach = 0.35 * PIXELS
    lines += [".control", f"dc vposition {-reach} {reach} 0.2", f"wrdata {data} v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slope(data):
    table = numpy.loadtxt(data)
    position, output = table[:, 0], (table[:, 1] - COMMON) * PIXELS / SPAN
    return numpy.polyfit(position, output, 1)[0]


def run(args, corner, seed):
    process, temp, vdd = CORNERS[corner]
    folder = Path(args.work, f"{corner}_{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck(args, process, temp, vdd, seed, "sweep.txt"))
    (folder / "sweep.txt").unlink(missing_ok=True)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, check=True)
    return corner, seed, slope(folder / "sweep.txt")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wn", type=float, default=4.8)
    parser.add_argument("--ln", type=float, default=12)
    parser.add_argument("--wp", type=float, default=7.5)
    parser.add_argument("--lp", type=float, default=12)
    parser.add_argument("--photocurrent", type=float, default=2e-9, help="background photocurrent a pixel (A)")
    parser.add_argument("--rw", type=float, default=1.41)
    parser.add_argument("--rl", type=float, default=4.5)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--work", default="build/slope_mismatch")
    args = parser.parse_args()

    seeds = range(args.first_seed, args.first_seed + args.seeds)
    runs = [(corner, seed) for corner in args.corners for seed in (0, *seeds)]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, [args] * len(runs), *zip(*runs)))

    print(f"pair {args.wn}/{args.ln}  mirror {args.wp}/{args.lp}  ladder halves {args.rw} x {args.rl / 2}"
          f"  photocurrent {args.photocurrent:g} A  span {SPAN} V  seeds {seeds.start} to {seeds.stop - 1}")
    print(f"{'corner':8} {'nominal':>8} {'mean':>8} {'sigma':>8} {'mean-3s':>8} {'mean+3s':>8} {'outside':>8}")
    for corner in args.corners:
        nominal = next(value for name, seed, value in results if name == corner and not seed)
        values = [value for name, seed, value in results if name == corner and seed]
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        outside = sum(not LIMITS[0] <= value <= LIMITS[1] for value in values)
        print(f"{corner:8} {nominal:8.4f} {mean:8.4f} {sigma:8.4f} {mean - 3 * sigma:8.4f} {mean + 3 * sigma:8.4f}"
              f" {outside:4}/{len(values)}")


if __name__ == "__main__":
    main()
