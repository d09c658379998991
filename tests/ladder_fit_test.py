#!/usr/bin/env python3
import math
import re
import tomllib
import unittest
from pathlib import Path

import figure_support as support
from case_support import run_tests
from figure_support import NUMBER, FigureError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "ladder.sp"
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "library.limits.toml"
WORK = ROOT / "build" / "ladder_fit"

CELL = "ladder_w1p41_l2p25_s32"
ROW = "ladder_tap_error_mc"
FIGURE = "tap_error_pct"
SEGMENTS = 32
LOW = 2.2
HIGH = 3.8
SEGMENT = re.compile(r"r(\d+)\s+(\S+)\s+(\S+)\s+(\S+)")
LOOP_LINE = "while k < 32"

HAND_TOLERANCE = 1e-3
LIMIT_TOLERANCE = 1e-5
ZERO_TOLERANCE = 1e-6



def parse_figure(log):
    values, problems = [], []
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=(.*)", line)
        if not match or match[1] != FIGURE:
            continue
        text = match[2].strip()
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            problems.append(f"{FIGURE} is not a number: {text!r}")
            continue
        values.append(float(text))
    if len(values) + len(problems) > 1:
        problems.append(f"{FIGURE} printed twice")
    if not values and not problems:
        problems.append(f"{FIGURE} missing")
    if problems:
        raise FigureError("; ".join(problems))
    return values[0]


def simulate(folder, deck):
    return support.simulate(WORK, folder, deck)


def measure(folder, deck):
    return support.measure(WORK, folder, deck, parse_figure)[0]


def compose(case=None, bench=None):
    lines = (bench or BENCH.read_text()).rstrip().splitlines()
    if lines[-1].strip().lower() != ".end":
        raise FigureError(f"{BENCH} does not end with .end")
    stand_in = [(CASES / f"{case}.sp").read_text()] if case else []
    return "\n".join(lines[:-1] + stand_in + [".end"]) + "\n"






def segments(case):
    """The stand-in's resistances in order from t0, checked to form the chain t0 to t32."""
    values = []
    for line in (CASES / f"{case}.sp").read_text().splitlines():
        match = SEGMENT.fullmatch(line.strip())
        if not match:
            continue
        index = int(match[1])
        if index != len(values) + 1 or (match[2], match[3]) != (f"t{index - 1}", f"t{index}"):
            raise FigureError(f"{case}: segment {line!r} is out of the chain")
        values.append(float(match[4]))
    if len(values) != SEGMENTS:
        raise FigureError(f"{case}: {len(values)} segments")
    return values


def reference_errors(values):
    total = sum(values)
    below = [sum(values[:k]) for k in range(1, SEGMENTS)]
    return [(part / total - k / SEGMENTS) * 100 for k, part in enumerate(below, start=1)]


def row_limit():
    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == ROW]
    if len(rows) != 1 or rows[0]["cell"] != CELL:
        raise FigureError(f"{LIMITS}: no single row {ROW} for {CELL}")
    return rows[0]["max"]


def row_passes(figure):
    return figure <= row_limit()


class LadderFitTest(unittest.TestCase):

    def assert_reference(self, case, figure):
        errors = reference_errors(segments(case))
        self.assertAlmostEqual(figure, max(abs(error) for error in errors), delta=HAND_TOLERANCE)
        return errors

    def assert_fails(self, folder, deck, message):
        code, log = simulate(folder, deck)
        self.assertEqual(code, 1, log)
        self.assertIn(message, log)
        self.assertNotRegex(log, rf"(?m)^\s*{FIGURE}\s*=")
        with self.assertRaises(FigureError):
            measure(folder, deck)

    def test_bench_holds_no_models_or_cells(self):
        lines = BENCH.read_text().splitlines()
        self.assertTrue(lines[0].startswith("*"))
        for line in lines:
            self.assertNotRegex(line.lower(), r"^\s*\.(lib|include|inc|subckt|temp)\b")
        instance = [line.split() for line in lines if line.lower().startswith("xdut ")]
        self.assertEqual(len(instance), 1)
        self.assertEqual(instance[0][1:], [f"t{k}" for k in range(SEGMENTS + 1)] + ["0", CELL])
        sources = {tuple(line.split()[1:4]) for line in lines if line.lower().startswith("v")}
        self.assertEqual(sources, {("t0", "0", str(LOW)), (f"t{SEGMENTS}", "0", str(HIGH))})
        self.assertEqual(BENCH.read_text().count(LOOP_LINE), 1)

    def test_equal_segments(self):
        figure = measure("equal", compose("ladder_equal"))
        self.assertAlmostEqual(figure, 0, delta=ZERO_TOLERANCE)

    def test_long_segment_by_hand(self):
        figure = measure("long_segment", compose("ladder_long_segment"))

        # segment j of R(1 + e) puts tap k at (k + e [k >= j])/(32 + e) of the span, so the error
        # is k e/(32 (32 + e)) below j and (32 - k) e/(32 (32 + e)) from j on, greatest at k = j
        # when 32 - j > j - 1
        j, e = 12, 0.01
        below = (j - 1) * e / (32 * (32 + e)) * 100
        above = (32 - j) * e / (32 * (32 + e)) * 100
        self.assertAlmostEqual(below, 0.01073883, places=8)
        self.assertAlmostEqual(above, 0.01952515, places=8)

        self.assertAlmostEqual(figure, 0.01952515, delta=HAND_TOLERANCE)
        errors = self.assert_reference("ladder_long_segment", figure)
        self.assertAlmostEqual(errors[j - 1], above, places=9)
        self.assertAlmostEqual(errors[j - 2], -below, places=9)

    def test_first_tap_only(self):
        figure = measure("first_tap", compose("ladder_first_tap"))

        # segments of 1.08 R and 0.92 R move tap 1 alone, by 0.08/32 of the span
        self.assertAlmostEqual(figure, 0.25, delta=HAND_TOLERANCE)
        errors = self.assert_reference("ladder_first_tap", figure)
        self.assertEqual([abs(error) > 1e-9 for error in errors], [True] + [False] * 30)

    def test_last_tap_only(self):
        figure = measure("last_tap", compose("ladder_last_tap"))
        self.assertAlmostEqual(figure, 0.25, delta=HAND_TOLERANCE)
        errors = self.assert_reference("ladder_last_tap", figure)
        self.assertEqual([abs(error) > 1e-9 for error in errors], [False] * 30 + [True])

    def test_first_of_two_larger(self):
        figure = measure("first_larger", compose("ladder_first_larger"))
        self.assertAlmostEqual(figure, 0.25, delta=HAND_TOLERANCE)
        errors = self.assert_reference("ladder_first_larger", figure)
        self.assertAlmostEqual(errors[0], 0.25, places=9)
        self.assertAlmostEqual(errors[30], -0.15, places=9)

    def test_last_of_two_larger(self):
        figure = measure("last_larger", compose("ladder_last_larger"))
        self.assertAlmostEqual(figure, 0.25, delta=HAND_TOLERANCE)
        errors = self.assert_reference("ladder_last_larger", figure)
        self.assertAlmostEqual(errors[0], 0.15, places=9)
        self.assertAlmostEqual(errors[30], -0.25, places=9)

    def test_limit_just_over(self):
        figure = measure("limit_over", compose("ladder_limit_over"))
        self.assertEqual(row_limit(), 0.6)
        self.assertAlmostEqual(figure, 0.6005, delta=LIMIT_TOLERANCE)
        self.assert_reference("ladder_limit_over", figure)
        self.assertFalse(row_passes(figure))

    def test_limit_just_under(self):
        figure = measure("limit_under", compose("ladder_limit_under"))
        self.assertAlmostEqual(figure, 0.5995, delta=LIMIT_TOLERANCE)
        self.assert_reference("ladder_limit_under", figure)
        self.assertTrue(row_passes(figure))

    def test_open_tap(self):
        self.assert_fails("open_tap", compose("ladder_open_tap"), "Error: tap t8 is missing")

    def test_instance_naming_absent_tap(self):
        bench = BENCH.read_text().replace(" t7 t8 t9 ", " t7 t33 t9 ", 1)
        self.assertNotEqual(bench, BENCH.read_text())
        self.assert_fails("absent_tap", compose("ladder_equal", bench), "Error: tap t8 is missing")

    def test_measure_past_the_ladder(self):
        bench = BENCH.read_text().replace(LOOP_LINE, "while k < 34", 1)
        self.assert_fails("past_ladder", compose("ladder_equal", bench), "Error: tap t33 is missing")

    def test_missing_cell(self):
        self.assert_fails("missing_cell", compose(), "unknown subckt")

    def test_failed_operating_point(self):
        self.assert_fails("shorted_ends", compose("ladder_shorted_ends"), "Error: the operating point holds no")

    def test_unparsed_figure(self):
        code, log = simulate("unparsed_figure", compose("ladder_long_segment"))
        self.assertEqual(code, 0)
        line = next(line for line in log.splitlines() if line.startswith(f"{FIGURE} = "))
        self.assertEqual(parse_figure(log), float(line.split("=")[1]))

        garbled = [f"{FIGURE} = 1.952515e-02x", f"{FIGURE} = nan", f"{FIGURE} = inf", f"{FIGURE} =",
                   f"{FIGURE} = 1.952515e-02,0.000000e+00", f"{FIGURE} = 1_952"]
        for text in garbled:
            with self.subTest(text=text), self.assertRaisesRegex(FigureError, "not a number"):
                parse_figure(log.replace(line, text))
        with self.assertRaisesRegex(FigureError, "printed twice"):
            parse_figure(log.replace(line, line + "\n" + line))
        with self.assertRaisesRegex(FigureError, f"{FIGURE} missing"):
            parse_figure(log.replace(line, ""))


if __name__ == "__main__":
    run_tests()
