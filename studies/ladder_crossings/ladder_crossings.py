#!/usr/bin/env python3
import argparse
import concurrent.futures
import itertools
import re
import statistics
import subprocess
import sys
from pathlib import Path

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [4.5, 5.5]
TEMPERATURES = [-40, 27, 85]
PASSIVES = ["low", "high"]

# the specification's corners that fall on the grid
SPECIFIED = {
    ("ss", 4.5, -40, "high"),
    ("ss", 5.5, 85, "low"),
    ("ff", 4.5, -40, "high"),
    ("ff", 4.5, 85, "low"),
}

CELL = "ladder_w1p41_l2p25_s32"
SAMPLES = 40
LIMIT = 0.6

LIBRARY = f'''[library]
cells = ["{CELL}"]
layout = "build/gds/{{cell}}.gds"
schematic = "build/spice/{{cell}}.spice"
lef = "lef/{{cell}}.lef"

[[bench]]
name = "ladder"
deck = "tb/ladder.sp"
cell = "{CELL}"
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
            "",
        ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n" + LIBRARY)


def simulate(config, out, name, samples):
    folder = Path(out, name, "mismatch" if samples else "nominal")
    command = ["signoff", "sim", config, "ladder", "--corner", name, "--samples", str(samples),
               "-j", "1", "--out", str(folder)]
    run = subprocess.run(command, capture_output=True, text=True)
    return name, samples, folder, run


def figures(name, samples, folder, run):
    if run.returncode != 0:
        raise SystemExit(f"{name}: signoff sim failed, see {folder}\n{run.stdout}{run.stderr}")
    number = r"(-?[0-9.]+(?:e[-+]?[0-9]+)?)"
    if samples:
        expected = rf"ladder {name} mismatch: tap_error_pct={number}\.\.{number}\(sigma {number}\)"
    else:
        expected = rf"ladder {name}: tap_error_pct={number}"
    found = []
    for line in (run.stdout + run.stderr).splitlines():
        match = re.fullmatch(expected, line.strip())
        if match:
            found.append([float(value) for value in match.groups()])
        elif line.strip() and not line.startswith("Not a sign-off. Extracted netlists"):
            raise SystemExit(f"{name}: unparsed line from signoff sim: {line}")
    if len(found) != 1:
        raise SystemExit(f"{name}: signoff sim printed {len(found)} figures, expected 1")
    if not samples:
        return found[0][0]

    # signoff prints the range and sigma only, so the mean comes from each sample's log
    values = []
    for seed in range(1, samples + 1):
        log = folder / "spec" / "ladder" / f"{name}_sample_{seed}" / "run.log"
        match = re.search(rf"^tap_error_pct = {number}$", log.read_text() if log.exists() else "", re.M)
        if not match:
            raise SystemExit(f"{name}: sample {seed} printed no tap_error_pct, see {log}")
        values.append(float(match.group(1)))
    least, greatest, sigma = found[0]
    printed = [(least, min(values)), (greatest, max(values)), (sigma, statistics.stdev(values))]
    if any(abs(shown - value) > 1e-2 * abs(value) for shown, value in printed):
        raise SystemExit(f"{name}: the sample logs disagree with the printed range and sigma")
    return statistics.fmean(values) + 3 * statistics.stdev(values)


def rst_table(results):
    header = ["Process", "Supply (V)", "Temp. (°C)", "Passives", "Nominal (%)", f"Mean + 3σ, {SAMPLES} samples (%)",
              f"Meets {LIMIT} %"]
    rows = []
    for name, process, vdd, temp, passives in crossings():
        nominal, mismatch = results[name, 0], results[name, SAMPLES]
        rows.append([process, f"{vdd}", f"{temp}", passives, f"{nominal:.2e}", f"{mismatch:.3f}",
                     "yes" if mismatch <= LIMIT else "no"])
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/ladder_crossings.toml")
    parser.add_argument("--write-config", action="store_true")
    parser.add_argument("--out", default="build/ladder_crossings")
    parser.add_argument("--jobs", type=int, default=3, choices=[1, 2, 3])
    args = parser.parse_args()

    if args.write_config:
        write_config(args.config)
        return 0

    # one signoff sim a corner and kind of run, each with one core
    names = ["tt", *(name for name, *_ in crossings())]
    jobs = [(name, samples) for name in names for samples in (0, SAMPLES)]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        runs = list(pool.map(lambda job: simulate(args.config, args.out, *job), jobs))
    Path(args.out).mkdir(parents=True, exist_ok=True)
    Path(args.out, "sim.log").write_text("".join(
        f"$ {' '.join(run.args)}\n{run.stdout}{run.stderr}" for *_, run in runs))
    results = {(name, samples): figures(name, samples, folder, run) for name, samples, folder, run in runs}

    print(rst_table(results))
    print()
    print(f"tt reference: nominal {results['tt', 0]:.2e} %, mean + 3 sigma {results['tt', SAMPLES]:.4f} %")
    misses = [name for name, *_ in crossings() if results[name, SAMPLES] > LIMIT]
    print(f"{len(names) - 1} crossings, {len(misses)} miss {LIMIT} %" + "".join(f"\nmiss {name}" for name in misses))
    for samples in (0, SAMPLES):
        ordered = sorted((results[name, samples], name) for name, *_ in crossings())
        print(f"{'mean + 3 sigma' if samples else 'nominal'}: {ordered[0][0]:.4g} % ({ordered[0][1]})"
              f" to {ordered[-1][0]:.4g} % ({ordered[-1][1]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
