#!/usr/bin/env python3
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies" / "least_area"))
import breakdown  # noqa: E402


def write(folder, name, shapes, top="tile"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for (number, datatype), (x0, y0, x1, y1) in shapes:
        index = layout.layer(number, datatype)
        cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    path = Path(folder) / name
    layout.write(str(path))
    return str(path)


class BreakdownTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def figures(self, shapes, top="tile"):
        total, rows = breakdown.breakdown(write(self.folder.name, "case.gds", shapes, top), top)
        return total, dict(rows)

    def test_hand_figures(self):
        # a 10 by 5 tile, a 4 by 2 diffusion crossed by a 1 um gate, a 1 um tap strip and 3 um2 of metal 1
        shapes = [
            ((94, 20), (0, 0, 10, 5)),
            ((65, 20), (1, 1, 5, 3)),
            ((66, 20), (2, 0.5, 3, 3.5)),
            ((65, 44), (0, 4, 10, 5)),
            ((68, 20), (6, 1, 9, 2)),
        ]
        total, rows = self.figures(shapes)
        self.assertAlmostEqual(total, 50.0)
        self.assertAlmostEqual(rows["gates"], 2.0)
        self.assertAlmostEqual(rows["sources and drains"], 6.0)
        self.assertAlmostEqual(rows["rings and taps"], 10.0)
        self.assertAlmostEqual(rows["routing"], 3.0)
        self.assertAlmostEqual(rows["spacing and empty"], 29.0)
        self.assertAlmostEqual(sum(rows.values()), total)

    def test_overlap_counts_once_in_the_earlier_part(self):
        # metal 1 over the tap is counted as tap, whichever shape was drawn first
        for order in (1, -1):
            shapes = [((65, 44), (0, 0, 4, 1)), ((68, 20), (0, 0, 4, 2))][::order]
            total, rows = self.figures(shapes)
            self.assertAlmostEqual(total, 8.0)
            self.assertAlmostEqual(rows["rings and taps"], 4.0)
            self.assertAlmostEqual(rows["routing"], 4.0)

    def test_pnp_emitter_is_window_not_drain(self):
        shapes = [((82, 44), (0, 0, 5, 4)), ((65, 20), (1, 1, 2, 2))]
        total, rows = self.figures(shapes)
        self.assertAlmostEqual(rows["sources and drains"], 0.0)
        self.assertAlmostEqual(rows["pnp well and light window"], 20.0)

    def test_missing_garbled_and_wrong_top_fail(self):
        with self.assertRaises(breakdown.BreakdownError):
            breakdown.breakdown(str(Path(self.folder.name) / "none.gds"), "tile")
        garbled = Path(self.folder.name) / "garbled.gds"
        garbled.write_text("not a layout\n")
        with self.assertRaises(breakdown.BreakdownError):
            breakdown.breakdown(str(garbled), "tile")
        path = write(self.folder.name, "other.gds", [((65, 20), (0, 0, 1, 1))], top="other")
        with self.assertRaises(breakdown.BreakdownError):
            breakdown.breakdown(path, "tile")


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=2).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or not result.testsRun else 0)
