#!/usr/bin/env python3
import re
import unittest
from pathlib import Path

import figure_support as support
from figure_support import FigureError

import numpy

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "track.sp"
CASES = ROOT / "tests" / "cases"
WORK = ROOT / "build" / "track_fit"

FIGURES = ("mean_slope", "mean_offset_px", "mean_deviation_pct", "median_slope", "median_deviation_pct")
SAMPLED = FIGURES[:3]
SWEEP_LINE = "dc vcentre -11.2 11.2 0.2"
SWEEP = -11.2 + 0.2 * numpy.arange(113)
PIXELS = 32
MEAN_DEVIATION_MAX = 2.0

SLOPE_TOLERANCE = 1e-3
OFFSET_TOLERANCE = 1e-3
DEVIATION_TOLERANCE = 1e-4






def parse_figures(log, wanted=FIGURES):
    return support.parse_figures(log, wanted)


def simulate(folder, deck):
    return support.simulate(WORK, folder, deck)


def measure(folder, deck, wanted=FIGURES):
    return support.measure(WORK, folder, deck, lambda log: parse_figures(log, wanted))[0]


def compose(case, bench=None, mismatch=False):
    lines = (bench or BENCH.read_text()).rstrip().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise FigureError(f"{BENCH} does not end with .end")
    stand_in = [(CASES / f"{case}.sp").read_text(), (CASES / "column_line.sp").read_text()]
    # the kit defines the mismatch switch, which signoff sets to 1 in a mismatch sample
    switch = [f".param MC_MM_SWITCH={1 if mismatch else 0}"]
    return "\n".join(lines[:-1] + stand_in + switch + [".end"]) + "\n"






def case_parameters(case):
    text = (CASES / f"{case}.sp").read_text()
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", text)}


def stand_in_output(parameters, mode):
    bumps = sum(parameters[f"bump_{bump}_height"]
                * numpy.maximum(0, 1 - abs(SWEEP - parameters[f"bump_{bump}_centre"]) / parameters[f"bump_{bump}_width"])
                for bump in "ab")
    if mode == "mean":
        return parameters["mean_line_slope"] * SWEEP + parameters["mean_line_offset"] + bumps
    line = parameters["median_line_slope"] * SWEEP + parameters["median_line_offset"]
    return line + parameters["median_bump_scale"] * bumps


def reference_fit(output):
    slope, offset = numpy.polyfit(SWEEP, output, 1)
    residual = output - slope * SWEEP - offset
    return slope, offset, residual


def mean_deviation_row_passes(figures):
    return figures["mean_deviation_pct"] <= MEAN_DEVIATION_MAX


class TrackFitTest(unittest.TestCase):

    def assert_figures(self, figures, slope, offset, deviation, median_slope, median_deviation):
        self.assertAlmostEqual(figures["mean_slope"], slope, delta=SLOPE_TOLERANCE)
        self.assertAlmostEqual(figures["mean_offset_px"], offset, delta=OFFSET_TOLERANCE)
        self.assertAlmostEqual(figures["mean_deviation_pct"], deviation, delta=DEVIATION_TOLERANCE)
        self.assertAlmostEqual(figures["median_slope"], median_slope, delta=SLOPE_TOLERANCE)
        self.assertAlmostEqual(figures["median_deviation_pct"], median_deviation, delta=DEVIATION_TOLERANCE)

    def assert_reference(self, case, figures):
        parameters = case_parameters(case)
        slope, offset, residual = reference_fit(stand_in_output(parameters, "mean"))
        median_slope, _, median_residual = reference_fit(stand_in_output(parameters, "median"))
        self.assert_figures(figures, slope, offset, max(abs(residual)) / PIXELS * 100,
                            median_slope, max(abs(median_residual)) / PIXELS * 100)
        return residual

    def test_bench_holds_no_models_or_cells(self):
        lines = BENCH.read_text().splitlines()
        self.assertTrue(lines[0].startswith("*"))
        for line in lines:
            self.assertNotRegex(line.lower(), r"^\s*\.(lib|include|inc|subckt|temp)\b")
        instance = [line.split() for line in lines if line.lower().startswith("xdut ")]
        self.assertEqual(len(instance), 1)
        ports = ["v0", "vn", "out"] + [f"ph{n}" for n in range(PIXELS)] + ["vdd", "0"]
        self.assertEqual(instance[0][1:], ports + ["column"])
        self.assertEqual(BENCH.read_text().count(SWEEP_LINE), 2)

    def test_line_with_bump_by_hand(self):
        figures = measure("line_bump", compose("track_line_bump"))

        # y = 0.5 x + 0.3 at the 113 points x = 0.2 k (k = -56 to 56), plus 3.2 px at x = 10 alone,
        # because the bump's half-width of 0.2 px ends at the neighbouring points
        points = 113
        sum_x = 0.0
        sum_x2 = 0.04 * 2 * (56 * 57 * 113 / 6)
        slope = 0.5 + 3.2 * 10 / sum_x2
        offset = 0.3 + 3.2 / points - (slope - 0.5) * sum_x / points
        residual = 3.2 - 3.2 / points - 10 * 3.2 * 10 / sum_x2
        deviation = residual / 32 * 100
        self.assertAlmostEqual(sum_x2, 4809.28, places=9)
        self.assertAlmostEqual(slope, 0.5066538, places=7)
        self.assertAlmostEqual(offset, 0.3283186, places=7)
        self.assertAlmostEqual(residual, 3.1051434, places=7)
        self.assertAlmostEqual(deviation, 9.703573, places=6)

        # the residual elsewhere is at most 3.2/113 + 11.2*32/4809.28 = 0.103 px, at x = -11.2
        self.assertLess(3.2 / points + 11.2 * 3.2 * 10 / sum_x2, residual)

        # median mode: line 0.8 x - 0.2 and half the bump
        median_slope = 0.8 + 0.5 * 3.2 * 10 / sum_x2
        median_deviation = 0.5 * deviation
        self.assertAlmostEqual(median_slope, 0.8033269, places=7)

        self.assert_figures(figures, slope, offset, deviation, median_slope, median_deviation)
        reference = self.assert_reference("track_line_bump", figures)
        self.assertAlmostEqual(max(abs(reference)), residual, places=9)

    def test_deviation_just_over_limit(self):
        figures = measure("deviation_over", compose("track_deviation_over"))
        deviation = 0.6475 * (1 - 1 / 113) / 32 * 100
        self.assertAlmostEqual(deviation, 2.005531, places=6)
        self.assertAlmostEqual(figures["mean_deviation_pct"], deviation, delta=DEVIATION_TOLERANCE)
        self.assert_reference("track_deviation_over", figures)
        self.assertFalse(mean_deviation_row_passes(figures))

    def test_deviation_just_under_limit(self):
        figures = measure("deviation_under", compose("track_deviation_under"))
        deviation = 0.6440 * (1 - 1 / 113) / 32 * 100
        self.assertAlmostEqual(deviation, 1.994690, places=6)
        self.assertAlmostEqual(figures["mean_deviation_pct"], deviation, delta=DEVIATION_TOLERANCE)
        self.assert_reference("track_deviation_under", figures)
        self.assertTrue(mean_deviation_row_passes(figures))

    def test_positive_bump_larger(self):
        figures = measure("bump_positive", compose("track_bump_positive"))
        residual = self.assert_reference("track_bump_positive", figures)
        self.assertGreater(residual[numpy.argmax(abs(residual))], 0)

    def test_negative_bump_larger(self):
        figures = measure("bump_negative", compose("track_bump_negative"))
        residual = self.assert_reference("track_bump_negative", figures)
        self.assertLess(residual[numpy.argmax(abs(residual))], 0)

    def test_bump_at_first_end_larger(self):
        figures = measure("end_first", compose("track_end_first"))
        residual = self.assert_reference("track_end_first", figures)
        self.assertEqual(numpy.argmax(abs(residual)), 0)

    def test_bump_at_last_end_larger(self):
        figures = measure("end_last", compose("track_end_last"))
        residual = self.assert_reference("track_end_last", figures)
        self.assertEqual(numpy.argmax(abs(residual)), len(SWEEP) - 1)

    def test_mean_sweep_without_points(self):
        bench = BENCH.read_text().replace(SWEEP_LINE, "dc vcentre 11.2 -11.2 0.2", 1)
        with self.assertRaisesRegex(FigureError, "mean_slope missing"):
            measure("mean_sweep_empty", compose("track_line_bump", bench))

    def test_median_sweep_without_points(self):
        bench = BENCH.read_text()
        first = bench.index(SWEEP_LINE) + len(SWEEP_LINE)
        bench = bench[:first] + bench[first:].replace(SWEEP_LINE, "dc vcentre 11.2 -11.2 0.2", 1)
        with self.assertRaisesRegex(FigureError, "median_slope missing"):
            measure("median_sweep_empty", compose("track_line_bump", bench))

    def test_median_sweep_aborted(self):
        bench = BENCH.read_text()
        first = bench.index(SWEEP_LINE) + len(SWEEP_LINE)
        bench = bench[:first] + bench[first:].replace(SWEEP_LINE, "dc vcentre 0 0 0", 1)
        with self.assertRaisesRegex(FigureError, "median_slope missing"):
            measure("median_sweep_aborted", compose("track_line_bump", bench))

    def test_mismatch_sample_leaves_out_the_median_mode(self):
        nominal = measure("sample_nominal", compose("track_line_bump"))
        code, log = simulate("sample_mismatch", compose("track_line_bump", mismatch=True))
        self.assertEqual(code, 0)
        sample = parse_figures(log, SAMPLED)
        for name in SAMPLED:
            self.assertEqual(sample[name], nominal[name], name)
        self.assertNotIn("median_slope", sample)
        self.assertNotIn("median_deviation_pct", sample)
        self.assertEqual(log.count("No. of Data Rows : 113"), 1)

    def test_mismatch_sample_with_aborted_mean_sweep_fails(self):
        bench = BENCH.read_text().replace(SWEEP_LINE, "dc vcentre 0 0 0", 1)
        with self.assertRaisesRegex(FigureError, "mean_slope missing"):
            measure("sample_mean_aborted", compose("track_line_bump", bench, mismatch=True), SAMPLED)

    def test_sweep_of_one_point(self):
        bench = BENCH.read_text().replace(SWEEP_LINE, "dc vcentre 0 0 0.2")
        with self.assertRaisesRegex(FigureError, "mean_slope missing"):
            measure("sweep_one_point", compose("track_line_bump", bench))

    def test_unparsed_figure(self):
        code, log = simulate("unparsed_figure", compose("track_line_bump"))
        self.assertEqual(code, 0)
        line = next(line for line in log.splitlines() if line.startswith("mean_slope = "))
        self.assertEqual(parse_figures(log)["mean_slope"], float(line.split("=")[1]))

        garbled = ["mean_slope = 5.066538e-01x", "mean_slope = nan", "mean_slope = inf", "mean_slope =",
                   "mean_slope = 5.066538e-01,0.000000e+00", "mean_slope = 5_066"]
        for text in garbled:
            with self.subTest(text=text), self.assertRaisesRegex(FigureError, "not a number"):
                parse_figures(log.replace(line, text))
        with self.assertRaisesRegex(FigureError, "printed twice"):
            parse_figures(log.replace(line, line + "\n" + line))
        with self.assertRaisesRegex(FigureError, "mean_slope missing"):
            parse_figures(log.replace(line, ""))


if __name__ == "__main__":
    unittest.main(verbosity=2)
