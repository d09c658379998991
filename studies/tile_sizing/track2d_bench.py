#!/usr/bin/env python3
"""Writes tb/track2d.sp, the tile's track testbench, whose 2048 stand-in sources are too many to keep by hand."""
import argparse
from pathlib import Path

from tile_netlist import wrapped

SIZE = 32
SPOT = 6
ROWS = (-10, -5.5, 5.5, 10)
SWEEP = "-11.2 11.2 0.2"
POINTS = 113

# the spot's 18 receptors of each axis carry as much as the 512 of the background
GAIN = "256/9"


def ports():
    return (["x0", "xn", "y0", "yn", "outx", "outy"]
            + [f"ph_{i}_{j}" for i in range(SIZE) for j in range(SIZE)] + ["supply", "0"])


def spot_nodes():
    lines = ["* spot six receptors square centred at v(cx), v(cy) in receptors: its cover of each column and row"]
    for axis in "xy":
        for n in range(SIZE):
            low, high = n - SIZE // 2, n - SIZE // 2 + 1
            centre = f"v(c{axis})"
            lines.append(f"bcover{axis}{n} cover{axis}{n} 0 v = "
                         f"max(0, min({high}, {centre}+{SPOT // 2}) - max({low}, {centre}-{SPOT // 2}))")

    lines += ["", "* v(dark) = n + 1 darkens line X(n), and n + 33 line Y(n)"]
    for first, axis in ((1, "x"), (SIZE + 1, "y")):
        for n in range(SIZE):
            lines.append(f"blit{axis}{n} lit{axis}{n} 0 v = min(1, abs(v(dark) - {first + n}))")

    lines += ["", "* the spot's part of a receptor's current on each line, in units of the background"]
    for axis in "xy":
        for n in range(SIZE):
            lines.append(f"bspot{axis}{n} spot{axis}{n} 0 v = {GAIN}*v(lit{axis}{n})*v(cover{axis}{n})")
    return lines


def stand_ins():
    lines = ["* receptor i, j lies on X(i) where i + j is even and on Y(j) otherwise; its stand-in current is",
             "* the background through gph and the spot's part through bph"]
    for i in range(SIZE):
        for j in range(SIZE):
            node = f"ph_{i}_{j}"
            if (i + j) % 2 == 0:
                lit, spot = f"litx{i}", f"v(spotx{i})*v(covery{j})"
            else:
                lit, spot = f"lity{j}", f"v(coverx{i})*v(spoty{j})"
            lines.append(f"gph_{i}_{j} {node} 0 {lit} 0 {{photocurrent}}")
            lines.append(f"bph_{i}_{j} {node} 0 i = {{photocurrent}}*{spot}")
    return lines


def fit(axis, mode, indent="  "):
    name = f"{axis}_{mode}"
    lines = [
        "let dx = position - mean(position)",
        f"let {name}_slope = mean(dx*(output - mean(output)))/mean(dx*dx)",
        f"let {name}_offset_px = mean(output) - {name}_slope*mean(position)",
        f"let {name}_deviation_pct = vecmax(abs(output - {name}_slope*position - {name}_offset_px))/32*100",
        f"print {name}_slope",
    ]
    if mode == "mean":
        lines.append(f"print {name}_offset_px")
    lines.append(f"print {name}_deviation_pct")
    return [indent + line for line in lines]


def bases(what, first=False, indent=""):
    terms = " + ".join(f"vecmin(dc1.ph_{{$i}}_{j})*(row_number eq {j})" for j in range(SIZE))
    lines = ["setplot const"]
    if first:
        lines.append("let least_base_v = vecmin(dc1.ph_0_0)")
    lines += ["let bases_read = 0", f"foreach i {' '.join(str(n) for n in range(SIZE))}"]
    if first:
        lines += ["  * a let that names a missing node fails without a word and leaves its vector as it was,",
                  "  * so column is cleared first and a short column shows in bases_read"]
    lines.append("  let column = 0")
    lines += wrapped(["  let"] + f"column = {terms}".split())
    lines += [
        "  let bases_read = bases_read + length(column)",
        "  let least_base_v = least_base_v + (vecmin(column) lt least_base_v)*(vecmin(column) - least_base_v)",
        "end",
        f"if bases_read < {SIZE * SIZE}",
        f'  echo "Error: the {what} did not return all {SIZE * SIZE} bases"',
        "  quit 1",
        "end",
    ]
    return [line if line.startswith("+") else indent + line for line in lines]


def sweep(axis, what, body, indent="", first=False):
    lines = [
        "destroy all",
        f"dc vc{axis} {SWEEP}",
        f"let position = v(c{axis})",
        f"if length(position) = {POINTS}",
        f"  let output = (v(out{axis}) - 3.0)*32/(v({axis}n) - v({axis}0))",
    ]
    lines += body + bases(what, first, indent="  ")
    lines += [
        "else",
        f'  echo "Error: the {what} did not return its {POINTS} points"',
        "  quit 1",
        "end",
    ]
    return [line if line.startswith("+") else indent + line for line in lines]


def control():
    lines = [".control", f"let row_number = vector({SIZE})", ""]
    lines += ["* mean mode, 100 mV span, x with the spot centred on y"]
    lines += sweep("x", "mean-mode sweep along x", fit("x", "mean") + [
        "  setplot const",
        "  let highest = dc1.output",
        "  let lowest = dc1.output",
        "  let mismatch = dc1.mismatch[0]",
    ], first=True)

    # the spread rows
    lines += [
        "",
        "* sweep_spread_pct is judged under mismatch alone, where the kit sets MC_MM_SWITCH to 1, so the",
        "* sweeps along x at the other four rows run only then",
        "if mismatch gt 0.5",
        f"  foreach row {' '.join(f'{row:g}' for row in ROWS)}",
        "    alter vcy dc = $row",
    ]
    lines += sweep("x", "sweep along x at y = $row", [
        "  setplot const",
        "  let highest = highest + (dc1.output gt highest)*(dc1.output - highest)",
        "  let lowest = lowest + (dc1.output lt lowest)*(dc1.output - lowest)",
    ], indent="    ")
    lines += [
        "  end",
        "  alter vcy dc = 0",
        "  setplot const",
        "  let sweep_spread_pct = vecmax(highest - lowest)/32*100",
        "  print sweep_spread_pct",
        "end",
        "",
        "* y with the spot centred on x",
    ]
    lines += sweep("y", "mean-mode sweep along y", fit("y", "mean"))

    # nominal figures
    lines += [
        "",
        "* the line currents and median mode serve no mismatch row, so a mismatch sample leaves them out",
        "setplot const",
        "if mismatch lt 0.5",
        "  * line currents at the centred spot, each the fall of the supply current while its line is dark.",
        "  * A dark line leaves its follower without a tail current, and at the cold corners every point",
        "  * of this sweep and of the median-mode sweeps ends in gmin stepping after the plain Newton",
        "  * iterations fail, so those are left out from here on.",
        "  option noopiter",
        "  destroy all",
        f"  dc vdark 0 {2 * SIZE} 1",
        "  let supply = -i(vsupply)",
        f"  if length(supply) = {2 * SIZE + 1}",
        "    let n = 0",
        f"    while n < {SIZE}",
        "      let x_line_current_$&n = supply[0] - supply[n + 1]",
        f"      let y_line_current_$&n = supply[0] - supply[n + {SIZE + 1}]",
        "      print x_line_current_$&n",
        "      print y_line_current_$&n",
        "      let n = n + 1",
        "    end",
    ]
    lines += bases("line-current sweep", indent="    ")
    lines += [
        "  else",
        f'    echo "Error: the line currents did not return their {2 * SIZE + 1} points"',
        "    quit 1",
        "  end",
        "",
        "  * median mode, 1.6 V span",
        "  alter vx0 dc = 2.2",
        "  alter vxn dc = 3.8",
        "  alter vy0 dc = 2.2",
        "  alter vyn dc = 3.8",
    ]
    lines += sweep("x", "median-mode sweep along x", fit("x", "median"), indent="  ")
    lines += sweep("y", "median-mode sweep along y", fit("y", "median"), indent="  ")
    lines += ["end", "", "* every sweep that ran in this mode", "setplot const", "print least_base_v", ".endc"]
    return lines


def bench():
    lines = [
        "* track2d testbench of the tile",
        "* written by studies/tile_sizing/track2d_bench.py",
        "",
        "* defaults for runs by hand, signoff writes the corner's values after these",
        ".param photocurrent=2e-9 vdd=5",
        "",
        "* the supply net is not named vdd, because ngspice reads a net named after a parameter on an",
        "* instance line this long as that parameter, which leaves the tile unpowered",
        "vsupply supply 0 {vdd}",
        "vx0 x0 0 2.95",
        "vxn xn 0 3.05",
        "vy0 y0 0 2.95",
        "vyn yn 0 3.05",
        "vcx cx 0 0",
        "vcy cy 0 0",
        "vdark dark 0 0",
        "vmismatch mismatch 0 {MC_MM_SWITCH}",
        "",
    ]
    lines += wrapped(["xdut"] + ports() + ["tile"])
    lines += [""] + spot_nodes() + [""] + stand_ins() + [""] + control() + ["", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="tb/track2d.sp")
    args = parser.parse_args()
    Path(args.out).write_text(bench())


if __name__ == "__main__":
    main()
