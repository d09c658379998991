#!/usr/bin/env python3
import argparse
import itertools
import re
import subprocess
import sys

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [4.5, 5.5]
TEMPERATURES = [-40, 27, 85]
PASSIVES = ["low", "high"]
PHOTOCURRENT = "2e-9"

# the specification's corners that fall on the grid, run by signoff/column.toml
SPECIFIED = {
    ("ss", 4.5, -40, "high"),
    ("ss", 5.5, 85, "low"),
    ("ff", 4.5, -40, "high"),
    ("ff", 4.5, 85, "low"),
}

ROWS = {
    "mean_slope": (0.45, 0.55),
    "median_slope": (0.7, None),
    "mean_deviation_pct": (None, 2.0),
}

LIBRARY = '''[library]
cells = ["pixel", "column"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
lef = "lef/{cell}.lef"

[[cell]]
name = "pixel"
ports = "LO HI OUT PH VDD VSS"

[[cell]]
name = "column"

[[bench]]
name = "track"
deck = "tb/track.sp"
cell = "column"
'''


def corner_name(process, vdd, temp, passives):
    supply = f"{vdd:.1f}".replace(".", "v")
    temperature = f"m{-temp}" if temp < 0 else f"{temp}"
    return f"{process}_{supply}_{temperature}_{passives}"


def crossings():
    for process, vdd, temp, passives in itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, PASSIVES):
        if (process, vdd, temp, passives) not in SPECIFIED:
            yield corner_name(process, vdd, temp, passives), process, vdd, temp, passives


def write_config(path):
    lines = [
        'kind = "analog"',
        'kit = "sky130"',
        "",
        "# signoff needs a typical corner with typical passives, so the specification's tt corner is kept",
        "[[corner]]",
        'name = "tt"',
        'process = "tt"',
        "vdd = 5.0",
        "temp = 27",
        f"params = {{photocurrent = {PHOTOCURRENT}}}",
        "",
    ]
    for name, process, vdd, temp, passives in crossings():
        lines += [
            "[[corner]]",
            f'name = "{name}"',
            f'process = "{process}"',
            f"vdd = {vdd}",
            f"temp = {temp}",
            f'res = "{passives}"',
            f'cap = "{passives}"',
            f"params = {{photocurrent = {PHOTOCURRENT}}}",
            "",
        ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n" + LIBRARY)


def meets(figure, value):
    low, high = ROWS[figure]
    return (low is None or value >= low) and (high is None or value <= high)


def parse(text):
    results = {}
    for line in text.splitlines():
        match = re.match(r"track (\S+): (.*)$", line)
        if match:
            pairs = dict(item.split("=") for item in match.group(2).split(", "))
            results[match.group(1)] = {key: float(value) for key, value in pairs.items()}
    return results


def rst_table(results):
    header = ["Process", "Supply (V)", "Temp. (°C)", "Passives", "mean_slope", "median_slope",
              "mean_deviation_pct", "Meets the rows"]
    rows, misses = [], []
    for name, process, vdd, temp, passives in crossings():
        figures = results[name]
        failed = [figure for figure in ROWS if not meets(figure, figures[figure])]
        if failed:
            misses.append((name, failed))
        rows.append([process, f"{vdd}", f"{temp}", passives,
                     f"{figures['mean_slope']:.4f}", f"{figures['median_slope']:.4f}",
                     f"{figures['mean_deviation_pct']:.3f}",
                     "yes" if not failed else "no, " + " and ".join(failed)])
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    out = [rule, line(header), rule, *(line(row) for row in rows), rule]
    return "\n".join(out), misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/crossings.toml")
    parser.add_argument("--write-config", action="store_true")
    parser.add_argument("--log", default="build/crossings/sim.log")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    if args.write_config:
        write_config(args.config)
        return 0

    command = ["signoff", "sim", args.config, "track", "--samples", "0", "-j", str(args.jobs)]
    run = subprocess.run(command, capture_output=True, text=True)
    subprocess.run(["mkdir", "-p", args.log.rsplit("/", 1)[0]], check=True)
    with open(args.log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout + run.stderr)
        return 1

    results = parse(run.stdout)
    expected = [name for name, *_ in crossings()]
    missing = [name for name in expected + ["tt"] if name not in results]
    if missing:
        sys.stderr.write("no figures for " + ", ".join(missing) + "\n")
        return 1

    table, misses = rst_table(results)
    print(table)
    print()
    reference = results["tt"]
    print("tt reference: " + ", ".join(f"{key}={value}" for key, value in reference.items()))
    print(f"{len(expected)} crossings, {len(misses)} miss a row")
    for name, failed in misses:
        print(f"miss {name}: " + ", ".join(f"{figure}={results[name][figure]}" for figure in failed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
