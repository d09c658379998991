#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FixedLocator, NullLocator  # noqa: E402

HERE = Path(__file__).resolve().parent
MEAN_SLOPE = 0.5
MEDIAN_SLOPE = 32 / 38
CENTRAL = 11.2
COLUMN_END = 16
SPECIFIED_PHOTOCURRENT = 2.0

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green",
           "ff_hot": "tab:orange", "ss_27": "tab:red", "ff_27": "tab:blue"}
MARKERS = {"tt": "o", "ss_cold": "v", "ss_hot": "^", "ff_cold": "s", "ff_hot": "D", "ss_27": "^", "ff_27": "s"}
SPAN_COLOURS = {100: "#440154", 200: "#3b528b", 400: "#21918c", 800: "#5ec962", 1600: "#e0b000"}

plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7, "lines.linewidth": 1.2,
                     "axes.grid": True, "grid.alpha": 0.3, "savefig.dpi": 120})


class DataError(Exception):
    pass


def read(folder, name, numeric):
    path = Path(folder) / f"{name}.csv"
    if not path.exists():
        raise DataError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise DataError(f"{path} holds no rows")
    for number, row in enumerate(rows, start=1):
        if None in row or None in row.values():
            raise DataError(f"{path}: data row {number} has the wrong number of fields")
        for key in row:
            if key in numeric or (numeric == "all" and key != "corner"):
                try:
                    row[key] = float(row[key])
                except ValueError:
                    raise DataError(f"{path}: data row {number}, {key} is not a number: {row[key]!r}") from None
                if not math.isfinite(row[key]):
                    raise DataError(f"{path}: data row {number}, {key} is not finite")
    return rows


def column(rows, key):
    if key not in rows[0]:
        raise DataError(f"no column {key}")
    return [row[key] for row in rows]


def corners_of(rows):
    return list(dict.fromkeys(row["corner"] for row in rows))


def theory(axis, xs):
    axis.plot(xs, [MEAN_SLOPE * x for x in xs], ":", color="grey", label="mean, 0.5")
    axis.plot(xs, [MEDIAN_SLOPE * x for x in xs], "--", color="grey", label="median, 32/38")


def span_family(data, out):
    rows = read(data, "span_family", {"span_mv", "slope", "offset_px", "deviation_pct"})
    corners = corners_of(rows)
    typical = "tt" if "tt" in corners else corners[0]
    figure, (lines, slopes) = plt.subplots(1, 2, figsize=(7.0, 3.0), constrained_layout=True)

    xs = [-CENTRAL, CENTRAL]
    for row in rows:
        if row["corner"] == typical:
            span = int(row["span_mv"])
            lines.plot(xs, [row["slope"] * x + row["offset_px"] for x in xs], color=SPAN_COLOURS.get(span),
                       label=f"{span} mV")
    theory(lines, xs)
    lines.set_xlabel("Stimulus centre (pixels)")
    lines.set_ylabel("OUT, fitted line (pixels)")
    lines.legend(loc="upper left", title=f"{typical}, span", title_fontsize=7)

    for corner in corners:
        picked = [row for row in rows if row["corner"] == corner]
        slopes.plot([row["span_mv"] for row in picked], [row["slope"] for row in picked], "-",
                    marker=MARKERS.get(corner, "o"), color=COLOURS.get(corner), markersize=3, label=corner)
    slopes.axhline(MEAN_SLOPE, linestyle=":", color="grey", label="mean, 0.5")
    slopes.axhline(MEDIAN_SLOPE, linestyle="--", color="grey", label="median, 32/38")
    spans = sorted({row["span_mv"] for row in rows})
    slopes.set_xscale("log", base=2)
    slopes.xaxis.set_major_locator(FixedLocator(spans))
    slopes.xaxis.set_minor_locator(NullLocator())
    slopes.set_xticklabels([f"{span:g}" for span in spans])
    slopes.set_xlabel("Ladder span (mV)")
    slopes.set_ylabel("Fitted slope")
    slopes.legend(loc="lower right")
    figure.savefig(out / "span_family.png")
    plt.close(figure)


def single_sweep(data, out):
    rows = read(data, "single_sweep", "all")
    figure, axis = plt.subplots(figsize=(5.0, 3.0), constrained_layout=True)
    centre = column(rows, "centre_px")
    axis.plot(centre, column(rows, "out_px_100mv"), color=SPAN_COLOURS[100], label="100 mV span")
    axis.plot(centre, column(rows, "out_px_1600mv"), color=SPAN_COLOURS[1600], label="1.6 V span")
    axis.axvspan(-CENTRAL, CENTRAL, color="grey", alpha=0.1, label="central 70 %")
    for end in (-COLUMN_END, COLUMN_END):
        axis.axvline(end, linestyle="--", color="grey", linewidth=0.8, label="column ends" if end < 0 else None)
    axis.set_xlabel("Stimulus centre (pixels)")
    axis.set_ylabel("(V(OUT) − 3 V)·32/span (pixels)")
    axis.legend(loc="upper left")
    figure.savefig(out / "single_sweep.png")
    plt.close(figure)


def error_curves(data, out):
    rows = read(data, "error_curves", "all")
    centre = column(rows, "centre_px")
    keys = list(rows[0])
    families = [("corners", "Corners", [key for key in keys if key.startswith("residual_pct_")
                                        and not key.startswith("residual_pct_seed_")]),
                ("samples", "Mismatch samples", [key for key in keys if key.startswith("residual_pct_seed_")])]
    families = [family for family in families if family[2]]
    figure, axes = plt.subplots(1, len(families), figsize=(3.6 * len(families), 3.4),
                                constrained_layout=True, squeeze=False)
    for axis, (name, title, curves) in zip(axes[0], families):
        for number, key in enumerate(curves):
            label = key.removeprefix("residual_pct_")
            if name == "samples":
                axis.plot(centre, column(rows, key), color="tab:blue", linewidth=0.7, alpha=0.6,
                          label=f"{len(curves)} samples" if number == 0 else None)
            else:
                axis.plot(centre, column(rows, key), color=COLOURS.get(label), linewidth=0.9, label=label)
        if f"spread_pct_{name}" in keys:
            axis.plot(centre, column(rows, f"spread_pct_{name}"), color="tab:purple", linewidth=1.6,
                      label="greatest difference")
        axis.set_title(title)
        axis.set_xlabel("Stimulus centre (pixels)")
        axis.legend(loc="upper center", bbox_to_anchor=(0.5, -0.2), ncol=3)
        axis.set_ylabel("Residual from the fitted line (% of span)")
    figure.savefig(out / "error_curves.png")
    plt.close(figure)


def light_band(data, out):
    rows = read(data, "light_band", {"photocurrent_na", "mean_slope", "median_slope"})
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 3.0), constrained_layout=True)
    currents = sorted({row["photocurrent_na"] for row in rows})
    for axis, key, ideal, label in ((axes[0], "mean_slope", MEAN_SLOPE, "mean, 0.5"),
                                    (axes[1], "median_slope", MEDIAN_SLOPE, "median, 32/38")):
        for corner in corners_of(rows):
            picked = [row for row in rows if row["corner"] == corner]
            axis.plot([row["photocurrent_na"] for row in picked], [row[key] for row in picked], "-",
                      marker=MARKERS.get(corner, "o"), markersize=3, color=COLOURS.get(corner), label=corner)
        axis.axhline(ideal, linestyle=":", color="grey", label=label)
        axis.axvline(SPECIFIED_PHOTOCURRENT, linestyle="--", color="grey", linewidth=0.8, label="specified, 2 nA")
        axis.set_xscale("log", base=2)
        axis.xaxis.set_major_locator(FixedLocator(currents))
        axis.xaxis.set_minor_locator(NullLocator())
        axis.set_xticklabels([f"{current:g}" for current in currents])
        axis.set_xlabel("Background photocurrent (nA a pixel)")
    axes[0].axhspan(0.45, 0.55, color="tab:green", alpha=0.08, label="0.45 to 0.55")
    axes[0].set_ylabel("Mean-mode slope, 100 mV span")
    axes[1].set_ylabel("Median-mode slope, 1.6 V span")
    axes[0].legend(loc="lower left", ncol=2)
    axes[1].legend(loc="lower left", ncol=2)
    figure.savefig(out / "light_band.png")
    plt.close(figure)


def offset_supply(data, out):
    rows = read(data, "offset_supply", {"vdd_v", "mean_offset_px", "mean_slope"})
    figure, axis = plt.subplots(figsize=(4.0, 3.0), constrained_layout=True)
    for corner in corners_of(rows):
        picked = [row for row in rows if row["corner"] == corner]
        axis.plot([row["vdd_v"] for row in picked], [row["mean_offset_px"] for row in picked], "-",
                  marker=MARKERS.get(corner, "o"), markersize=3, color=COLOURS.get(corner), label=f"{picked[0]['process']}, 27 °C")
    axis.axhspan(-0.5, 0.5, color="tab:green", alpha=0.08, label="−0.5 to 0.5 pixel")
    axis.set_xticks(sorted({row["vdd_v"] for row in rows}))
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("Intercept, 100 mV span (pixels)")
    axis.legend(loc="upper left")
    figure.savefig(out / "offset_supply.png")
    plt.close(figure)


PLOTS = [span_family, single_sweep, error_curves, light_band, offset_supply]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=str(HERE / "data"))
    parser.add_argument("--out", default=str(HERE / "pictures"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    status = 0
    for plot in PLOTS:
        try:
            plot(args.data, out)
        except DataError as error:
            sys.stderr.write(f"{plot.__name__}: {error}\n")
            status = 1
            continue
        print(f"wrote {out / (plot.__name__ + '.png')}")
    return status


if __name__ == "__main__":
    sys.exit(main())
