#!/usr/bin/env python3
import sys
import re
import tomllib
import unittest
from pathlib import Path

import figure_support as support
from case_support import run_tests
from figure_support import FigureError, parse_figures

import numpy

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "track2d.sp"
WRITER = ROOT / "studies" / "tile_sizing" / "track2d_bench.py"
CASES = ROOT / "tests" / "cases"
WORK = ROOT / "build" / "track2d_test"
LIMITS = ROOT / "signoff" / "tile.limits.toml"

SIZE = 32
GAIN = 256 / 9
PHOTOCURRENT = 2e-9
SWEEP = -11.2 + 0.2 * numpy.arange(113)
SWEEP_LINE = "dc vcx -11.2 11.2 0.2"
DARK_LINE = "dc vdark 0 64 1"
SWEEP_Y_LINE = "dc vcy -11.2 11.2 0.2"

MEAN = [f"{axis}_{name}" for axis in "xy" for name in ("mean_slope", "mean_offset_px", "mean_deviation_pct")]
LINES = [f"{axis}_line_current_{n}" for axis in "xy" for n in range(SIZE)]
NOMINAL = MEAN + [f"{axis}_{name}" for axis in "xy" for name in ("median_slope", "median_deviation_pct")] + LINES
NOMINAL += ["least_base_v"]
SAMPLE = MEAN + ["sweep_spread_pct", "least_base_v"]

SLOPE_TOLERANCE = 1e-3
OFFSET_TOLERANCE = 1e-3
DEVIATION_TOLERANCE = 1e-4
CURRENT_TOLERANCE = 1e-5
BASE_TOLERANCE = 1e-9






def simulate(folder, deck):
    return support.simulate(WORK, folder, deck)


def measure(folder, deck, names):
    return support.measure(WORK, folder, deck, lambda log: parse_figures(log, names))


def compose(case, mismatch=False, bench=None, control=None):
    lines = (bench or BENCH.read_text()).rstrip().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise FigureError(f"{BENCH} does not end with .end")
    lines = lines[:-1]
    if control is not None:
        start, end = lines.index(".control"), lines.index(".endc")
        lines = lines[:start] + [".control"] + control + lines[end:]
    stand_in = [(CASES / "track2d_tile.sp").read_text(), (CASES / f"track2d_{case}.sp").read_text(),
                f".param MC_MM_SWITCH={1 if mismatch else 0}"]
    return "\n".join(lines + stand_in + [".end"]) + "\n"






def nth(text, line, count):
    index = -1
    for _ in range(count):
        index = text.index(line, index + 1)
    return index


def lowered(bases, bench=None):
    """The bench with stand-in bases set before chosen sweeps: bases holds (sweep line, occurrence, i, j, volts).

    The stand-in holds PH_i_j through vsense_i_j from VSS to PH_i_j, so a base of -v is the source at +v.
    """
    text = bench or BENCH.read_text()
    for line, count, i, j, volts in sorted(bases, key=lambda base: -nth(text, base[0], base[1])):
        index = nth(text, line, count)
        text = text[:index] + f"alter v.xdut.vsense_{i}_{j} dc = {-volts}\n" + text[index:]
    return text


def base_limit():
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "receptor_base_margin"]
    if len(rows) != 1 or rows[0]["figure"] != "track2d.least_base_v":
        raise FigureError(f"{LIMITS}: no single row receptor_base_margin on track2d.least_base_v")
    return rows[0]["min"]


def stand_in_currents(folder, centre_x, centre_y):
    control = [f"alter vcx dc = {centre_x}", f"alter vcy dc = {centre_y}", "op"]
    control += [f"print i(v.xdut.vsense_{i}_{j})" for i in range(SIZE) for j in range(SIZE)]
    code, log = simulate(folder, compose("line", control=control))
    currents = numpy.full((SIZE, SIZE), numpy.nan)
    for i, j, value in re.findall(r"^i\(v\.xdut\.vsense_(\d+)_(\d+)\) = (\S+)$", log, re.M):
        currents[int(i), int(j)] = float(value)
    if code or numpy.isnan(currents).any():
        raise FigureError(f"{folder}: ngspice exited with {code} or left receptors without a current")
    return currents


def coverage(centre, n):
    low = n - SIZE // 2
    return max(0.0, min(low + 1, centre + 3) - max(low, centre - 3))


def reference_fit(output):
    slope, offset = numpy.polyfit(SWEEP, output, 1)
    return slope, offset, output - slope * SWEEP - offset


def case_parameters(case):
    text = (CASES / f"track2d_{case}.sp").read_text()
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", text)}


class Track2dTest(unittest.TestCase):

    def test_bench_is_its_writers_output(self):
        sys.path.insert(0, str(WRITER.parent))
        import track2d_bench

        self.assertEqual(BENCH.read_text(), track2d_bench.bench())

    def test_bench_holds_no_models_or_cells(self):
        text = BENCH.read_text()
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("*"))
        for line in lines:
            self.assertNotRegex(line.lower(), r"^\s*\.(lib|include|inc|subckt|temp)\b")
        instance = [line.split() for line in re.sub(r"\n\+", " ", text).splitlines() if line.startswith("xdut ")]
        self.assertEqual(len(instance), 1)
        ports = ["x0", "xn", "y0", "yn", "outx", "outy"]
        ports += [f"ph_{i}_{j}" for i in range(SIZE) for j in range(SIZE)] + ["supply", "0"]
        self.assertEqual(instance[0][1:], ports + ["tile"])

    def test_every_sweep_reads_the_bases(self):
        lines = [line.strip() for line in BENCH.read_text().splitlines()]
        sweeps = [n for n, line in enumerate(lines) if line.startswith("dc ")]
        reads = [n for n, line in enumerate(lines) if line == "let bases_read = 0"]
        self.assertEqual(len(sweeps), 6)
        self.assertEqual(len(reads), len(sweeps))
        for sweep, read in zip(sweeps, reads):
            self.assertLess(sweep, read)
        self.assertEqual(lines.count("print least_base_v"), 1)
        self.assertGreater(lines.index("print least_base_v"), reads[-1])

    def test_coverage_at_a_sub_receptor_position(self):
        currents = stand_in_currents("cover_inside", 0.3, -0.6)

        # spot from -2.7 to 3.3 along x and from -3.6 to 2.4 along y; column i spans i - 16 to i - 15
        hand = {(13, 13): 0.7 * 1.0, (19, 18): 0.3 * 0.4, (15, 12): 1.0 * 0.6, (16, 15): 1.0, (20, 15): 0.0}
        self.assertAlmostEqual(PHOTOCURRENT * (1 + GAIN * 0.7), 4.182222e-8, places=13)
        self.assertAlmostEqual(PHOTOCURRENT * (1 + GAIN * 0.12), 8.826667e-9, places=14)
        for (i, j), cover in hand.items():
            with self.subTest(receptor=(i, j)):
                self.assertAlmostEqual(currents[i, j] / PHOTOCURRENT, 1 + GAIN * cover, delta=CURRENT_TOLERANCE)

        covers = (currents / PHOTOCURRENT - 1) / GAIN
        expected = numpy.array([[coverage(0.3, i) * coverage(-0.6, j) for j in range(SIZE)] for i in range(SIZE)])
        numpy.testing.assert_allclose(covers, expected, atol=1e-6)
        self.assertAlmostEqual(covers.sum(), 36, delta=1e-4)

    def test_coverage_at_the_array_edge(self):
        currents = stand_in_currents("cover_edge", 14.6, -14.2)

        # spot from 11.6 to 17.6 along x and from -17.2 to -11.2 along y, cut at the array's edge at 16 and -16
        hand = {(31, 0): 1.0, (27, 4): 0.4 * 0.8, (27, 0): 0.4, (31, 4): 0.8, (26, 0): 0.0, (31, 5): 0.0}
        self.assertAlmostEqual(PHOTOCURRENT * (1 + GAIN * 0.32), 2.020444e-8, places=13)
        for (i, j), cover in hand.items():
            with self.subTest(receptor=(i, j)):
                self.assertAlmostEqual(currents[i, j] / PHOTOCURRENT, 1 + GAIN * cover, delta=CURRENT_TOLERANCE)
        self.assertAlmostEqual(((currents / PHOTOCURRENT - 1) / GAIN).sum(), 4.4 * 4.8, delta=1e-4)

    def test_stimulus_equals_background_on_each_axis(self):
        # 18 receptors of each axis lie under a spot inside the array, and 18 * 256/9 = 512, the receptors
        # of one axis; rows cut by the spot hold (1 - f) + 1 + f of one parity and 1 + 1 + 1 of the other
        self.assertAlmostEqual(18 * GAIN, 512, places=12)
        x_receptor = numpy.array([[(i + j) % 2 == 0 for j in range(SIZE)] for i in range(SIZE)])
        for centre in ((0, 0), (0.3, -0.6), (-7.7, 5.5)):
            currents = stand_in_currents(f"alpha_beta_{centre[0]}_{centre[1]}", *centre)
            for axis, mask in (("x", x_receptor), ("y", ~x_receptor)):
                with self.subTest(centre=centre, axis=axis):
                    stimulus = (currents[mask] - PHOTOCURRENT).sum()
                    background = PHOTOCURRENT * mask.sum()
                    self.assertEqual(mask.sum(), 512)
                    self.assertAlmostEqual(stimulus / background, 1, delta=1e-6)

    def test_fit_of_known_lines(self):
        figures, _ = measure("line", compose("line"), NOMINAL)

        # x: 0.5 x + 0.3 plus 3.2 px at x = 10 alone, as the column's fit test works it by hand
        sum_x2 = 0.04 * 2 * (56 * 57 * 113 / 6)
        slope = 0.5 + 3.2 * 10 / sum_x2
        residual = 3.2 - 3.2 / 113 - 10 * 3.2 * 10 / sum_x2
        self.assertAlmostEqual(slope, 0.5066538, places=7)
        self.assertAlmostEqual(residual / 32 * 100, 9.703573, places=6)
        self.assertAlmostEqual(figures["x_mean_slope"], slope, delta=SLOPE_TOLERANCE)
        self.assertAlmostEqual(figures["x_mean_offset_px"], 0.3 + 3.2 / 113, delta=OFFSET_TOLERANCE)
        self.assertAlmostEqual(figures["x_mean_deviation_pct"], residual / 32 * 100, delta=DEVIATION_TOLERANCE)
        self.assertAlmostEqual(figures["x_median_slope"], 0.8 + 0.5 * 3.2 * 10 / sum_x2, delta=SLOPE_TOLERANCE)
        self.assertAlmostEqual(figures["x_median_deviation_pct"], 0.5 * residual / 32 * 100, delta=DEVIATION_TOLERANCE)

        # y: lines alone, with other slopes than x so that a swapped axis shows
        self.assertAlmostEqual(figures["y_mean_slope"], 0.45, delta=SLOPE_TOLERANCE)
        self.assertAlmostEqual(figures["y_mean_offset_px"], -0.2, delta=OFFSET_TOLERANCE)
        self.assertAlmostEqual(figures["y_mean_deviation_pct"], 0, delta=DEVIATION_TOLERANCE)
        self.assertAlmostEqual(figures["y_median_slope"], 0.75, delta=SLOPE_TOLERANCE)
        self.assertAlmostEqual(figures["y_median_deviation_pct"], 0, delta=DEVIATION_TOLERANCE)

        parameters = case_parameters("line")
        bump = parameters["bump_a_height"] * numpy.maximum(0, 1 - abs(SWEEP - parameters["bump_a_centre"]) / 0.2)
        reference_slope, reference_offset, reference_residual = reference_fit(0.5 * SWEEP + 0.3 + bump)
        self.assertAlmostEqual(figures["x_mean_slope"], reference_slope, delta=SLOPE_TOLERANCE)
        self.assertAlmostEqual(figures["x_mean_offset_px"], reference_offset, delta=OFFSET_TOLERANCE)
        self.assertAlmostEqual(max(abs(reference_residual)), residual, places=9)

    def test_line_currents_by_hand(self):
        figures, log = measure("line_currents", compose("line"), NOMINAL)
        self.assertNotIn("sweep_spread_pct", log)

        # a background line holds 16 receptors, a spot line 3 more covered ones at 256/9 each; the
        # stand-in draws 10 times the x lines' and 12 times the y lines' currents from the supply
        background, spot = 16, 16 + 3 * GAIN
        self.assertAlmostEqual(10 * PHOTOCURRENT * spot, 2.0266667e-6, places=12)
        for axis, gain in (("x", 10), ("y", 12)):
            for n in range(SIZE):
                with self.subTest(line=f"{axis}{n}"):
                    units = spot if 13 <= n <= 18 else background
                    self.assertAlmostEqual(figures[f"{axis}_line_current_{n}"] / (gain * PHOTOCURRENT), units,
                                           delta=1e-4)

    def test_spread_larger_in_the_first_sweep_and_at_the_first_point(self):
        figures, log = measure("spread_first", compose("spread_first", mismatch=True), SAMPLE)
        self.assertNotIn("x_median_slope", log)
        self.assertNotIn("x_line_current_0", log)

        # the sweep at y = -10 stands 0.4 px above the others at x = -11.2 and 0.25 px at x = 11.2
        self.assertAlmostEqual(0.4 / 32 * 100, 1.25, places=12)
        self.assertAlmostEqual(figures["sweep_spread_pct"], 1.25, delta=DEVIATION_TOLERANCE)

    def test_spread_larger_in_the_last_sweep_and_at_the_last_point(self):
        figures, _ = measure("spread_last", compose("spread_last", mismatch=True), SAMPLE)

        # at x = 11.2 the sweep at y = 10 stands 0.4 px above the centre and the one at y = 5.5 0.15 px
        # below it, so two sweeps that are not the centre's differ by 0.55 px; at x = -11.2 by 0.25 px
        self.assertAlmostEqual(0.55 / 32 * 100, 1.71875, places=12)
        self.assertAlmostEqual(figures["sweep_spread_pct"], 1.71875, delta=DEVIATION_TOLERANCE)

    def test_mean_sweep_without_points(self):
        bench = BENCH.read_text().replace(SWEEP_LINE, "dc vcx 11.2 -11.2 0.2", 1)
        with self.assertRaisesRegex(FigureError, "x_mean_slope missing"):
            measure("mean_sweep_empty", compose("line", bench=bench), NOMINAL)

    def test_spread_sweep_aborted(self):
        bench = BENCH.read_text()
        first = bench.index(SWEEP_LINE) + len(SWEEP_LINE)
        bench = bench[:first] + bench[first:].replace(SWEEP_LINE, "dc vcx 0 0 0", 1)
        with self.assertRaisesRegex(FigureError, "sweep along x at y = -10 did not return.*sweep_spread_pct missing"):
            measure("spread_sweep_aborted", compose("spread_first", mismatch=True, bench=bench), SAMPLE)

    def test_line_current_sweep_short(self):
        bench = BENCH.read_text().replace(DARK_LINE, "dc vdark 0 10 1", 1)
        with self.assertRaisesRegex(FigureError, "x_line_current_0 missing"):
            measure("dark_sweep_short", compose("line", bench=bench), NOMINAL)

    def test_bases_at_the_substrate(self):
        figures, _ = measure("bases_zero", compose("line"), NOMINAL)
        self.assertEqual(figures["least_base_v"], 0)
        self.assertGreaterEqual(figures["least_base_v"], base_limit())

    def test_base_just_below_the_substrate(self):
        bench = lowered([(SWEEP_LINE, 1, 16, 16, -1e-4)])
        figures, _ = measure("base_below", compose("line", bench=bench), NOMINAL)
        self.assertAlmostEqual(figures["least_base_v"], -1e-4, delta=BASE_TOLERANCE)
        self.assertLess(figures["least_base_v"], base_limit())

    def test_least_base_in_the_first_sweep_at_the_last_receptor(self):
        # -30 mV at PH_31_31 in the mean-mode sweep along x alone, -10 mV at PH_0_0 in the median-mode sweep along y
        bench = lowered([(SWEEP_LINE, 1, 31, 31, -0.03), (SWEEP_Y_LINE, 1, 31, 31, 0),
                         (SWEEP_Y_LINE, 2, 0, 0, -0.01)])
        figures, _ = measure("base_first_sweep", compose("line", bench=bench), NOMINAL)
        self.assertAlmostEqual(figures["least_base_v"], -0.03, delta=BASE_TOLERANCE)

    def test_least_base_in_the_last_sweep_at_the_first_receptor(self):
        bench = lowered([(SWEEP_LINE, 1, 31, 31, -0.01), (SWEEP_Y_LINE, 1, 31, 31, 0),
                         (SWEEP_Y_LINE, 2, 0, 0, -0.03)])
        figures, _ = measure("base_last_sweep", compose("line", bench=bench), NOMINAL)
        self.assertAlmostEqual(figures["least_base_v"], -0.03, delta=BASE_TOLERANCE)

    def test_least_base_in_the_spread_sweeps(self):
        # the four rows' sweeps run under mismatch alone, between the two mean-mode sweeps
        bench = lowered([(SWEEP_LINE, 1, 5, 7, -0.01), (SWEEP_LINE, 2, 5, 7, -0.02), (SWEEP_Y_LINE, 1, 5, 7, 0)])
        figures, _ = measure("base_spread_sweeps", compose("spread_first", mismatch=True, bench=bench), SAMPLE)
        self.assertAlmostEqual(figures["least_base_v"], -0.02, delta=BASE_TOLERANCE)

    def test_last_sweep_without_points_prints_no_least_base(self):
        bench = BENCH.read_text()
        last = nth(bench, SWEEP_Y_LINE, 2)
        bench = bench[:last] + bench[last:].replace(SWEEP_Y_LINE, "dc vcy 11.2 -11.2 0.2", 1)
        code, log = simulate("base_last_sweep_empty", compose("line", bench=bench))
        self.assertNotEqual(code, 0)
        self.assertIn("Error: the median-mode sweep along y did not return its 113 points", log)
        self.assertNotRegex(log, r"(?m)^least_base_v =")

    def test_missing_base_node(self):
        for node in ("ph_0_0", "ph_31_31"):
            with self.subTest(node=node):
                bench = BENCH.read_text()
                control = bench.index(".control")
                bench = re.sub(rf"\b{node}\b", "ph_elsewhere", bench[:control]) + bench[control:]
                code, log = simulate(f"base_missing_{node}", compose("line", bench=bench))
                self.assertNotEqual(code, 0)
                self.assertIn("Error: the mean-mode sweep along x did not return all 1024 bases", log)
                self.assertNotRegex(log, r"(?m)^least_base_v =")

    def test_unparsed_figure(self):
        code, log = simulate("unparsed_figure", compose("spread_first", mismatch=True))
        self.assertEqual(code, 0)
        line = next(line for line in log.splitlines() if line.startswith("sweep_spread_pct = "))
        self.assertEqual(parse_figures(log, SAMPLE)["sweep_spread_pct"], float(line.split("=")[1]))

        garbled = ["sweep_spread_pct = 1.25e+00x", "sweep_spread_pct = nan", "sweep_spread_pct = inf",
                   "sweep_spread_pct =", "sweep_spread_pct = 1.25e+00,0.000000e+00", "sweep_spread_pct = 1_25"]
        for text in garbled:
            with self.subTest(text=text), self.assertRaisesRegex(FigureError, "not a number"):
                parse_figures(log.replace(line, text), SAMPLE)
        with self.assertRaisesRegex(FigureError, "printed twice"):
            parse_figures(log.replace(line, line + "\n" + line), SAMPLE)
        with self.assertRaisesRegex(FigureError, "sweep_spread_pct missing"):
            parse_figures(log.replace(line, ""), SAMPLE)


if __name__ == "__main__":
    run_tests()
