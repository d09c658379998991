#!/usr/bin/env python3
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies" / "characterisation"))
import characterisation as chz  # noqa: E402


def log_text(slope=0.5, offset=1.0, points=None, extra=()):
    points = points if points is not None else [slope * x + offset for x in chz.positions()]
    lines = ["No. of Data Rows : 201", f"slope = {slope:.10e}", f"offset_px = {offset:.10e}",
             "deviation_pct = 0.0000000000e+00", "ladder_span = 1.0000000000e-01",
             "supply = 5.0000000000e+00"]
    lines += [f"out_px_{index} = {value:g}" for index, value in enumerate(points)]
    return "\n".join(lines + list(extra)) + "\n"


class FitTest(unittest.TestCase):
    def test_known_line_gives_its_slope(self):
        xs = [-3.0, -1.0, 0.5, 2.0, 7.0]
        slope, offset = chz.fit_line(xs, [0.37 * x - 1.25 for x in xs])
        self.assertAlmostEqual(slope, 0.37, places=12)
        self.assertAlmostEqual(offset, -1.25, places=12)

    def test_hand_calculation(self):
        # (0, 1), (1, 3), (2, 2): slope 0.5 and intercept 1.5, residuals -0.5, 1 and -0.5 pixel
        slope, offset = chz.fit_line([0, 1, 2], [1, 3, 2])
        self.assertAlmostEqual(slope, 0.5)
        self.assertAlmostEqual(offset, 1.5)
        residuals = chz.residuals_pct([0, 1, 2], [1, 3, 2])
        for value, expected in zip(residuals, [-0.5, 1.0, -0.5]):
            self.assertAlmostEqual(value, expected / 32 * 100)

    def test_central_fit_takes_the_central_points_only(self):
        # a step far outside the central 70 % leaves the fit alone
        points = [0.5 * x + 1.0 + (3.0 if abs(x) > 12 else 0.0) for x in chz.positions()]
        run = chz.parse_run(log_text(points=points))
        slope, offset, deviation = chz.central_fit(run)
        self.assertAlmostEqual(slope, 0.5, places=5)
        self.assertAlmostEqual(offset, 1.0, places=5)
        self.assertLess(deviation, 1e-4)

    def test_central_fit_refuses_a_deck_slope_that_disagrees(self):
        points = [0.5 * x for x in chz.positions()]
        with self.assertRaises(chz.MeasureError):
            chz.central_fit(chz.parse_run(log_text(slope=0.51, points=points)))

    def test_degenerate_lines_fail(self):
        with self.assertRaises(chz.MeasureError):
            chz.fit_line([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])
        with self.assertRaises(chz.MeasureError):
            chz.fit_line([1.0, 2.0], [0.0])


class DifferenceTest(unittest.TestCase):
    def test_difference_at_the_first_point_in_both_orders(self):
        high, low = [0.3, 0.1, 0.0], [-0.2, 0.1, 0.05]
        for curves in ([high, low], [low, high]):
            spread = chz.greatest_difference(curves)
            self.assertAlmostEqual(spread[0], 0.5)
            self.assertAlmostEqual(max(spread), 0.5)

    def test_difference_at_the_last_point_in_both_orders(self):
        high, low = [0.0, 0.1, 0.9], [0.05, 0.1, -0.1]
        for curves in ([high, low], [low, high]):
            spread = chz.greatest_difference(curves)
            self.assertAlmostEqual(spread[-1], 1.0)
            self.assertAlmostEqual(max(spread), 1.0)

    def test_any_two_of_several_curves(self):
        curves = [[0.0, 0.2], [0.4, -0.3], [-0.1, 0.0]]
        for order in (curves, curves[::-1]):
            self.assertEqual([round(value, 12) for value in chz.greatest_difference(order)], [0.5, 0.5])

    def test_one_curve_or_unequal_curves_fail(self):
        with self.assertRaises(chz.MeasureError):
            chz.greatest_difference([[0.0, 1.0]])
        with self.assertRaises(chz.MeasureError):
            chz.greatest_difference([[0.0, 1.0], [0.0]])


class ParseTest(unittest.TestCase):
    def test_whole_log_parses(self):
        run = chz.parse_run(log_text())
        self.assertEqual(len(run["out_px"]), chz.POINTS)
        self.assertAlmostEqual(run["out_px"][0], 0.5 * chz.START + 1.0)
        self.assertAlmostEqual(run["ladder_span"], 0.1)

    def test_missing_point_fails(self):
        text = "\n".join(line for line in log_text().splitlines() if not line.startswith("out_px_100 "))
        with self.assertRaises(chz.MeasureError):
            chz.parse_run(text)

    def test_missing_figure_fails(self):
        text = "\n".join(line for line in log_text().splitlines() if not line.startswith("slope"))
        with self.assertRaises(chz.MeasureError):
            chz.parse_run(text)

    def test_garbled_lines_fail(self):
        for garbled in ("out_px_7 = 1.2.3", "out_px_7 = nan", "slope = 0.5x", "supply = "):
            name = garbled.split(" ")[0]
            lines = [garbled if line.split(" ")[0] == name else line for line in log_text().splitlines()]
            with self.subTest(garbled=garbled), self.assertRaises(chz.MeasureError):
                chz.parse_run("\n".join(lines))

    def test_repeated_extra_and_error_lines_fail(self):
        for extra in ("out_px_3 = 0.1", "out_px_201 = 0.1", "Error: the sweep did not return its 201 points"):
            with self.subTest(extra=extra), self.assertRaises(chz.MeasureError):
                chz.parse_run(log_text(extra=[extra]))

    def test_last_parameter_wins(self):
        deck = ".param photocurrent=2e-09\n.option seed=3\n.param photocurrent=2e-9 vdd=5 span=0.1\n.param span=1.6\n"
        values = chz.last_parameters(deck)
        self.assertTrue(chz.agrees(values, {"span": 1.6, "photocurrent": 2e-9, "seed": 3}))
        self.assertFalse(chz.agrees(values, {"span": 0.1}))
        self.assertFalse(chz.agrees(values, {"vdd": 5.0, "seed": 4}))


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=2).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or not result.testsRun else 0)
