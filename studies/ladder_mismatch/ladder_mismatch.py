#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import statistics
import subprocess
from pathlib import Path

PIXELS = 32
LOW = 2.95
HIGH = 3.05
SPAN = HIGH - LOW
MIDDLE = (15, 16)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


def ladder(netlist):
    """The res_high_po instances of the extracted column, checked to form one chain from V0 to VN."""
    devices = []
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 5 and fields[0].upper().startswith("X") and "res_high_po" in fields[4]:
            devices.append(fields)
    if len(devices) != 2 * PIXELS:
        raise SystemExit(f"{netlist}: {len(devices)} res_high_po devices, expected {2 * PIXELS}")

    # walk the chain from V0, so every tap is found at its place
    neighbours = {}
    for fields in devices:
        a, b = fields[1], fields[2]
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    chain, previous = ["V0"], None
    while chain[-1] != "VN":
        following = [node for node in neighbours[chain[-1]] if node != previous]
        if len(following) != 1:
            raise SystemExit(f"{netlist}: the ladder branches or ends at {chain[-1]}")
        previous = chain[-1]
        chain.append(following[0])
    if len(chain) != 2 * PIXELS + 1:
        raise SystemExit(f"{netlist}: the ladder from V0 to VN has {len(chain) - 1} halves")
    for n in range(PIXELS):
        if chain[2 * n + 1] != f"x{n}_tap":
            raise SystemExit(f"{netlist}: node {chain[2 * n + 1]} sits where the tap of pixel {n} belongs")
    return devices


def deck(devices, seed):
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    lines = [
        f"* ladder of the extracted column alone, seed {seed}",
        f".lib {library} {'tt_mm' if seed else 'tt'}",
        f".option seed={seed or 1}",
        ".temp 27",
        f"vlow V0 0 {LOW}",
        f"vhigh VN 0 {HIGH}",
        "vsub VSS 0 0",
    ]
    lines += [" ".join(fields) for fields in devices]
    lines += [".control", "op"]
    for n in range(PIXELS):
        ideal = LOW + SPAN * (n + 0.5) / PIXELS
        lines.append(f"let tap{n}_error_pct = (v(x{n}_tap) - {ideal:.12f})/{SPAN}*100")
        lines.append(f"print tap{n}_error_pct")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_deck(devices, seed):
    """Every half on its own, fed 1 uA into its r0 end with r1 and the body at ground."""
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    lines = [
        f"* halves of the extracted column one by one, seed {seed}",
        f".lib {library} {'tt_mm' if seed else 'tt'}",
        f".option seed={seed or 1}",
        ".temp 27",
    ]
    for index, fields in enumerate(devices):
        lines.append(f"i{index} 0 end{index} 1e-6")
        lines.append(" ".join([fields[0], f"end{index}", "0", "0", *fields[4:]]))
    lines += [".control", "op"]
    for index in range(len(devices)):
        lines.append(f"let half{index}_ohm = v(end{index})/1e-6")
        lines.append(f"print half{index}_ohm")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(devices, work, seed, alone=False):
    folder = Path(work, f"seed_{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "ladder.sp").write_text(device_deck(devices, seed) if alone else deck(devices, seed))
    result = subprocess.run(["ngspice", "-b", "ladder.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    pattern = r"half(\d+)_ohm\s*=\s*(\S+)" if alone else r"tap(\d+)_error_pct\s*=\s*(\S+)"
    values = {int(n): float(value) for n, value in re.findall(pattern, result.stdout)}
    expected = len(devices) if alone else PIXELS
    if result.returncode != 0 or len(values) != expected:
        raise SystemExit(f"seed {seed}: ngspice failed, see {folder / 'run.log'}")
    return seed, values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default="build/extracted/column.spice")
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--work", default="build/ladder_mismatch")
    parser.add_argument("--devices", action="store_true", help="measure every half alone instead of the ladder")
    args = parser.parse_args()

    devices = ladder(args.netlist)
    seeds = [0, *range(args.first_seed, args.first_seed + args.seeds)]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(run, [devices] * len(seeds), [args.work] * len(seeds), seeds,
                                [args.devices] * len(seeds)))

    if args.devices:
        nominal = list(results[0].values())
        values = [value for seed in seeds[1:] for value in results[seed].values()]
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        print(f"{len(devices)} halves ({devices[0][4]}), seeds {seeds[1]} to {seeds[-1]}, tt_mm, 27 C")
        print(f"nominal: {min(nominal):.2f} to {max(nominal):.2f} ohm")
        print(f"{len(values)} halves under mismatch: mean {mean:.2f} ohm, sigma {sigma:.2f} ohm"
              f" ({sigma / mean * 100:.3f} %)")
        return

    nominal = results[0]
    print(f"{len(devices)} halves ({devices[0][4]}), span {SPAN:.2f} V, seeds {seeds[1]} to {seeds[-1]}, tt_mm, 27 C")
    print(f"nominal: largest tap error {max(abs(value) for value in nominal.values()):.2e} % of the span")
    print(f"{'pixel':>5} {'mean':>9} {'sigma':>9} {'largest':>9}")
    for n in range(PIXELS):
        values = [results[seed][n] for seed in seeds[1:]]
        print(f"{n:5} {statistics.fmean(values):9.4f} {statistics.stdev(values):9.4f}"
              f" {max(abs(value) for value in values):9.4f}")
    for n in MIDDLE:
        values = [results[seed][n] for seed in seeds[1:]]
        print(f"tap{n}_error_pct: sigma = {statistics.stdev(values):.4f} % of the span")
    for seed in seeds[1:]:
        print(f"seed {seed:2}: " + "  ".join(f"tap{n} {results[seed][n]:+.4f}" for n in MIDDLE))


if __name__ == "__main__":
    main()
