#!/usr/bin/env python3
import re
import tomllib
import unittest
from pathlib import Path

import figure_support as support
from case_support import run_tests
from figure_support import FigureError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "model.sp"
TRACK = ROOT / "tb" / "track.sp"
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "column.limits.toml"
WORK = ROOT / "build" / "model_error"

FIGURES = {"mean_error_pct": "model_mean_error", "median_error_pct": "model_median_error"}
INCLUDE = ".include $ROOT/models/column_model.spice"
SWEEP_LINE = "dc vcentre -11.2 11.2 0.2"
PIXELS = 32
MEAN_SPAN = 0.1
MEDIAN_SPAN = 1.6

TOLERANCE = 1e-6






def parse_figures(log):
    return support.parse_figures(log, FIGURES)


def simulate(folder, deck):
    return support.simulate(WORK, folder, deck)


def measure(folder, deck):
    return support.measure(WORK, folder, deck, parse_figures)[0]


def compose(case=None, bench=None):
    """The bench with its model column's include taken out and the stand-in columns put in."""
    lines = (bench or BENCH.read_text()).rstrip().splitlines()
    includes = [line for line in lines if line.lower().startswith(".include")]
    if includes != [INCLUDE]:
        raise FigureError(f"{BENCH} includes {includes}, expected {INCLUDE} alone")
    if lines[-1].strip().lower() != ".end":
        raise FigureError(f"{BENCH} does not end with .end")
    stand_in = [(CASES / "model_reference.sp").read_text()] + ([(CASES / f"{case}.sp").read_text()] if case else [])
    return "\n".join([line for line in lines[:-1] if line != INCLUDE] + stand_in + [".end"]) + "\n"






def row_limits():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    limits = {}
    for figure, name in FIGURES.items():
        row = rows.get(name)
        if not row or row["figure"] != f"model.{figure}" or "min" in row:
            raise FigureError(f"{LIMITS}: no row {name} with a lone max on model.{figure}")
        limits[figure] = row["max"]
    return limits


def rows_pass(figures):
    return {figure: figures[figure] <= limit for figure, limit in row_limits().items()}


class ModelErrorTest(unittest.TestCase):

    def assert_figures(self, figures, mean, median):
        self.assertAlmostEqual(figures["mean_error_pct"], mean, delta=TOLERANCE)
        self.assertAlmostEqual(figures["median_error_pct"], median, delta=TOLERANCE)

    def assert_fails(self, folder, deck, message):
        code, log = simulate(folder, deck)
        self.assertNotEqual(code, 0, log)
        self.assertIn(message, log)
        with self.assertRaises(FigureError):
            measure(folder, deck)

    def test_bench_holds_no_models_or_cells(self):
        text = BENCH.read_text()
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("*"))
        for line in lines:
            self.assertNotRegex(line.lower(), r"^\s*\.(lib|subckt|temp)\b")
        self.assertEqual([line for line in lines if line.lower().startswith(".inc")], [INCLUDE])
        self.assertEqual(text.count(SWEEP_LINE), 2)

        pins = ["v0", "vn"]
        for name, out, suffix, cell in (("xdut", "out", "", "column"), ("xmodel", "out_model", "_model", "column_model")):
            instance = [line.split() for line in lines if line.lower().startswith(f"{name} ")]
            self.assertEqual(len(instance), 1)
            ports = pins + [out] + [f"ph{n}{suffix}" for n in range(PIXELS)] + ["vdd", "0", cell]
            self.assertEqual(instance[0][1:], ports)

    def test_both_columns_see_the_track_stimulus(self):
        text = BENCH.read_text()
        light = re.search(r"(?m)^\.func light\(n\) \{(.*)\}$", text)
        self.assertIsNotNone(light)
        for n in range(PIXELS):
            self.assertEqual(re.findall(rf"(?m)^bph{n}(_model)? ph{n}(_model)? 0 i = (.*)$", text),
                             [("", "", f"light({n})"), ("_model", "_model", f"light({n})")])

            # the track bench writes each pixel out, the model bench through light(n)
            expanded = light[1].replace("n - 15", str(n - 15)).replace("n - 16", str(n - 16)).replace(" ", "")
            track = re.search(rf"(?m)^bph{n} ph{n} 0 i = (.*)$", TRACK.read_text())[1].replace(" ", "")
            self.assertEqual(expanded, track.replace("{photocurrent}", "photocurrent"))

    def test_offset_by_hand(self):
        figures = measure("offset", compose("model_offset"))

        # 0.42 mV at every point is 0.42 % of 100 mV and 0.02625 % of 1.6 V
        mean = 0.42e-3 / MEAN_SPAN * 100
        median = 0.42e-3 / MEDIAN_SPAN * 100
        self.assertAlmostEqual(mean, 0.42, places=12)
        self.assertAlmostEqual(median, 0.02625, places=12)
        self.assert_figures(figures, mean, median)

    def test_first_point_larger(self):
        figures = measure("first_larger", compose("model_first_larger"))
        self.assert_figures(figures, 0.8, 0.8)

    def test_last_point_larger(self):
        figures = measure("last_larger", compose("model_last_larger"))
        self.assert_figures(figures, 0.7, 0.7)

    def test_limit_just_over(self):
        figures = measure("limit_over", compose("model_limit_over"))
        self.assertEqual(row_limits(), {"mean_error_pct": 1.0, "median_error_pct": 1.0})
        self.assert_figures(figures, 1.005, 1.005)
        self.assertEqual(rows_pass(figures), {"mean_error_pct": False, "median_error_pct": False})

    def test_limit_just_under(self):
        figures = measure("limit_under", compose("model_limit_under"))
        self.assert_figures(figures, 0.995, 0.995)
        self.assertEqual(rows_pass(figures), {"mean_error_pct": True, "median_error_pct": True})

    def test_missing_model_column(self):
        self.assert_fails("missing_model", compose(), "column_model")

    def test_mean_sweep_without_points(self):
        bench = BENCH.read_text().replace(SWEEP_LINE, "dc vcentre 11.2 -11.2 0.2", 1)
        self.assert_fails("mean_sweep_empty", compose("model_offset", bench), "Error: the mean-mode sweep")

    def test_median_sweep_without_points(self):
        bench = BENCH.read_text()
        first = bench.index(SWEEP_LINE) + len(SWEEP_LINE)
        bench = bench[:first] + bench[first:].replace(SWEEP_LINE, "dc vcentre 11.2 -11.2 0.2", 1)
        self.assert_fails("median_sweep_empty", compose("model_offset", bench), "Error: the median-mode sweep")

    def test_median_sweep_aborted(self):
        bench = BENCH.read_text()
        first = bench.index(SWEEP_LINE) + len(SWEEP_LINE)
        bench = bench[:first] + bench[first:].replace(SWEEP_LINE, "dc vcentre 0 0 0", 1)
        with self.assertRaisesRegex(FigureError, "median_error_pct missing"):
            measure("median_sweep_aborted", compose("model_offset", bench))

    def test_unparsed_figure(self):
        code, log = simulate("unparsed_figure", compose("model_offset"))
        self.assertEqual(code, 0)
        line = next(line for line in log.splitlines() if line.startswith("mean_error_pct = "))
        self.assertEqual(parse_figures(log)["mean_error_pct"], float(line.split("=")[1]))

        garbled = ["mean_error_pct = 4.200000e-01x", "mean_error_pct = nan", "mean_error_pct = inf",
                   "mean_error_pct =", "mean_error_pct = 4.200000e-01,0.000000e+00", "mean_error_pct = 4_2"]
        for text in garbled:
            with self.subTest(text=text), self.assertRaisesRegex(FigureError, "not a number"):
                parse_figures(log.replace(line, text))
        with self.assertRaisesRegex(FigureError, "printed twice"):
            parse_figures(log.replace(line, line + "\n" + line))
        with self.assertRaisesRegex(FigureError, "mean_error_pct missing"):
            parse_figures(log.replace(line, ""))

    def test_include_changed(self):
        bench = BENCH.read_text().replace(INCLUDE, ".include models/column_model.spice")
        with self.assertRaisesRegex(FigureError, "includes"):
            compose("model_offset", bench)


if __name__ == "__main__":
    run_tests()
