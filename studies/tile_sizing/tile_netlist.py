#!/usr/bin/env python3
"""Writes the schematic tile: 32 by 32 receptors in a checkerboard and two edge arrays of 32 followers.

The tile's ports are X0 XN Y0 YN OUTX OUTY, then PH_i_j with i (the column) outer and j (the row)
inner, so PH_0_0 PH_0_1 ... PH_0_31 PH_1_0 ... PH_31_31, then VDD VSS. Receptor i, j is an x
receptor on line X(i) where i + j is even, and a y receptor on line Y(j) otherwise.
"""
import argparse
from pathlib import Path

SIZE = 32
RECEPTOR = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
RESISTOR = "sky130_fd_pr__res_high_po"


def ports():
    names = ["X0", "XN", "Y0", "YN", "OUTX", "OUTY"]
    names += [f"PH_{i}_{j}" for i in range(SIZE) for j in range(SIZE)]
    return names + ["VDD", "VSS"]


def is_x_receptor(i, j):
    return (i + j) % 2 == 0


def wrapped(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    return lines + [line]


def follower(args):
    degenerated = args.degeneration_l > 0
    sources = ("s1", "s2") if degenerated else ("TAIL", "TAIL")
    resistors = [f"xr1 s1 TAIL VSS {RESISTOR} w={args.degeneration_w:g} l={args.degeneration_l:g}",
                 f"xr2 s2 TAIL VSS {RESISTOR} w={args.degeneration_w:g} l={args.degeneration_l:g}"] if degenerated else []
    return [
        ".subckt tile_follower LO HI OUT TAIL VDD VSS",
        f"xm1 mirror tap {sources[0]} VSS {NFET} w={args.pair_w:g} l={args.pair_l:g}",
        f"xm2 OUT OUT {sources[1]} VSS {NFET} w={args.pair_w:g} l={args.pair_l:g}",
    ] + resistors + [
        f"xm3 mirror mirror VDD VDD {PFET} w={args.mirror_w:g} l={args.mirror_l:g}",
        f"xm4 OUT mirror VDD VDD {PFET} w={args.mirror_w:g} l={args.mirror_l:g}",
        f"xra LO tap VSS {RESISTOR} w={args.ladder_w:g} l={args.ladder_l:g}",
        f"xrb tap HI VSS {RESISTOR} w={args.ladder_w:g} l={args.ladder_l:g}",
        ".ends tile_follower",
    ]


def edge_array(axis):
    lines = []
    for n in range(SIZE):
        low = f"{axis}0" if n == 0 else f"ladder{axis.lower()}{n}"
        high = f"{axis}N" if n == SIZE - 1 else f"ladder{axis.lower()}{n + 1}"
        lines.append(f"xf{axis.lower()}{n} {low} {high} OUT{axis} line{axis.lower()}{n} VDD VSS tile_follower")
    return lines


def netlist(args):
    lines = [f"* tile written by studies/tile_sizing/tile_netlist.py", ""]
    lines += follower(args) + [""]
    lines += wrapped([".subckt tile"] + ports())

    # receptors, collector on the substrate
    for i in range(SIZE):
        for j in range(SIZE):
            line = f"linex{i}" if is_x_receptor(i, j) else f"liney{j}"
            lines.append(f"xr_{i}_{j} VSS PH_{i}_{j} {line} {RECEPTOR}")

    lines += edge_array("X") + edge_array("Y")
    lines.append(".ends tile")
    return "\n".join(lines) + "\n"


def add_size_arguments(parser):
    """The edge followers' sizes, which this script and the sizing study both take."""
    parser.add_argument("--pair-w", type=float, required=True)
    parser.add_argument("--pair-l", type=float, required=True)
    parser.add_argument("--mirror-w", type=float, required=True)
    parser.add_argument("--mirror-l", type=float, required=True)
    parser.add_argument("--ladder-w", type=float, default=1.41)
    parser.add_argument("--ladder-l", type=float, default=2.25, help="length of each ladder half (um)")
    parser.add_argument("--degeneration-w", type=float, default=0.35)
    parser.add_argument("--degeneration-l", type=float, default=0.0, help="source resistor length, none if 0 (um)")


def main():
    parser = argparse.ArgumentParser()
    add_size_arguments(parser)
    parser.add_argument("--out", default="build/tile_schematic/tile.spice")
    args = parser.parse_args()

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist(args))


if __name__ == "__main__":
    main()
