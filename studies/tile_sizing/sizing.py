#!/usr/bin/env python3
"""Schematic sizing study of the tile's edge followers.

Writes the schematic tile for the sizes given, runs tb/track2d.sp on it at the corners of
signoff/tile.limits.toml and under mismatch at tt (one thread and one folder a run, a bounded
number of runs at once), and prints the bench's figures. The header of each deck follows the one
that signoff writes, so the figures are those that `signoff sim --schematic` prints.
"""
import argparse
import concurrent.futures
import math
import os
import re
import statistics
import subprocess
import tomllib
from pathlib import Path

import tile_netlist

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tb" / "track2d.sp"
LIMITS = ROOT / "signoff" / "tile.limits.toml"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PASSIVES = {None: ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
SAMPLED = ("x_mean_deviation_pct", "y_mean_deviation_pct", "sweep_spread_pct", "x_mean_slope", "y_mean_slope", "least_base_v",
           "seconds")


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def header(corner, seed, photocurrent):
    combined = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")
    process = corner["process"]
    parameters, rescap = PASSIVES[corner.get("res")]
    switches = [f".param MC_MM_SWITCH={1 if seed else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    values = [f".param vdd={corner['vdd']}", f".param photocurrent={photocurrent}"]
    lines = [f"* track2d at {corner['name']}, seed {seed}"] + switches
    lines += [f".include {combined / name}" for name in files]
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}"] + values
    return lines, values + switches


def deck(corner, seed, photocurrent):
    start, values = header(corner, seed, photocurrent)
    bench = BENCH.read_text().rstrip().splitlines()

    # the bench's own defaults come after the header, so the header's values are written again last
    return "\n".join(start + [".include ../tile.spice"] + bench[1:-1] + values + [".end"]) + "\n"


def run(work, name, corner, seed, photocurrent):
    folder = work / f"{name}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck(corner, seed, photocurrent))
    # the run's own processor time, read from its rusage, so that runs side by side don't count
    with open(folder / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "run.log").read_text()
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if process.returncode or errors:
        raise RuntimeError(f"{folder}: ngspice exited with {process.returncode}: {'; '.join(errors)}")
    figures = {"seconds": usage.ru_utime + usage.ru_stime}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return name, seed, figures


def line_currents(figures, axis):
    return [figures[f"{axis}_line_current_{n}"] for n in range(tile_netlist.SIZE)]


def report(args, results, names):
    degeneration = f"  source resistors {args.degeneration_w:g} x {args.degeneration_l:g}" if args.degeneration_l > 0 else ""
    print(f"pair {args.pair_w:g}/{args.pair_l:g}  mirror {args.mirror_w:g}/{args.mirror_l:g}"
          f"  ladder halves {args.ladder_w:g} x {args.ladder_l:g}{degeneration}  photocurrent {args.photocurrent:g} A")
    nominal = {name: figures for name, seed, figures in results if not seed}
    if nominal:
        print(f"{'corner':8} {'axis':4} {'mean_slope':>10} {'offset_px':>10} {'mean_dev_%':>10}"
              f" {'median_slope':>12} {'median_dev_%':>12} {'line_min_nA':>11} {'line_max_nA':>11} {'least_base_V':>12}")
    for name in names:
        figures = nominal.get(name)
        if figures is None:
            continue
        for axis in "xy":
            currents = line_currents(figures, axis)
            print(f"{name:8} {axis:4} {figures[f'{axis}_mean_slope']:10.4f} {figures[f'{axis}_mean_offset_px']:+10.3f}"
                  f" {figures[f'{axis}_mean_deviation_pct']:10.3f} {figures[f'{axis}_median_slope']:12.4f}"
                  f" {figures[f'{axis}_median_deviation_pct']:12.3f} {min(currents) * 1e9:11.1f}"
                  f" {max(currents) * 1e9:11.1f} {figures['least_base_v']:12.4f}")
    if "tt" in nominal and args.lines:
        for axis in "xy":
            currents = " ".join(f"{current * 1e9:.1f}" for current in line_currents(nominal["tt"], axis))
            print(f"tt line currents {axis.upper()}(0) to {axis.upper()}(31), nA: {currents}")

    samples = [figures for name, seed, figures in results if seed]
    if samples:
        seeds = sorted(seed for name, seed, figures in results if seed)
        print(f"mismatch at tt, seeds {seeds[0]} to {seeds[-1]}, {len(samples)} samples")
        for figure in SAMPLED:
            values = [sample[figure] for sample in samples]
            mean, sigma = statistics.fmean(values), statistics.stdev(values)
            print(f"  {figure:22} mean {mean:8.4f}  sigma {sigma:8.4f}  mean-3sigma {mean - 3 * sigma:8.4f}"
                  f"  mean+3sigma {mean + 3 * sigma:8.4f}  greatest {max(values):8.4f}")


def main():
    parser = argparse.ArgumentParser()
    tile_netlist.add_size_arguments(parser)
    parser.add_argument("--photocurrent", type=float, default=2e-9, help="background photocurrent a receptor (A)")
    parser.add_argument("--corners", nargs="*", default=None, help="nominal corners, all of the limits' by default")
    parser.add_argument("--seeds", type=int, default=0, help="mismatch samples at tt")
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--lines", action="store_true", help="print every line current at tt")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--work", default="build/tile_sizing")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 3:
        parser.error("--jobs must be 1 to 3")

    table = corners()
    names = list(table) if args.corners is None else args.corners
    unknown = [name for name in names if name not in table]
    if unknown:
        parser.error(f"no corner {', '.join(unknown)} in {LIMITS}")

    tag = f"pair_{args.pair_w:g}_{args.pair_l:g}_mirror_{args.mirror_w:g}_{args.mirror_l:g}_r{args.degeneration_l:g}_{args.photocurrent:g}"
    work = Path(args.work, tag)
    work.mkdir(parents=True, exist_ok=True)
    (work / "tile.spice").write_text(tile_netlist.netlist(args))

    runs = [(name, table[name], 0) for name in names]
    runs += [("tt", table["tt"], seed) for seed in range(args.first_seed, args.first_seed + args.seeds)]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        futures = [pool.submit(run, work, name, corner, seed, args.photocurrent) for name, corner, seed in runs]
        results = [future.result() for future in futures]
    for name, seed, figures in results:
        if not figures or any(not math.isfinite(value) for value in figures.values()):
            raise RuntimeError(f"{name} seed {seed}: no figures or a figure that is not a number")
    report(args, results, names)


if __name__ == "__main__":
    main()
