#!/usr/bin/env python3
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "studies" / "area_versus_magic"))

from area_study import AreaError, counterpart, measure, pixel_parts, table_line, windowed  # noqa: E402
from case_support import run_tests  # noqa: E402

MET1 = (68, 20)
DIFF = (65, 20)
PSDM = (94, 20)


def microns(value):
    return round(value * 1000)


def write_gds(path, top, shapes, child=None):
    """shapes and the child's shapes are (layer, x0, y0, x1, y1) in um; child is (name, shapes, x, y)."""
    layout = klayout.db.Layout()
    layout.dbu = 0.001

    def draw(cell, rectangles):
        for layer, x0, y0, x1, y1 in rectangles:
            box = klayout.db.Box(microns(x0), microns(y0), microns(x1), microns(y1))
            cell.shapes(layout.layer(*layer)).insert(box)

    cell = layout.create_cell(top)
    draw(cell, shapes)
    if child:
        name, child_shapes, x, y = child
        inner = layout.create_cell(name)
        draw(inner, child_shapes)
        cell.insert(klayout.db.CellInstArray(inner.cell_index(), klayout.db.Trans(microns(x), microns(y))))
    layout.write(str(path))
    return path


def ratio_of(line):
    return float(line.split()[-1])


class MeasureTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="area_measure_test_")
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name)

    def test_rectangle(self):
        gds = write_gds(self.path / "plate.gds", "plate", [(MET1, 0.0, 0.0, 3.0, 2.5)])
        self.assertAlmostEqual(measure(gds, "plate"), 7.5, places=9)

    def test_rectangle_off_origin(self):
        gds = write_gds(self.path / "plate.gds", "plate", [(MET1, -1.25, 4.0, 0.75, 5.5)])
        self.assertAlmostEqual(measure(gds, "plate"), 3.0, places=9)

    def test_implant_sets_the_outline(self):
        shapes = [(DIFF, 0.5, 0.5, 2.5, 1.5), (MET1, 1.0, 0.8, 2.0, 1.2), (PSDM, 0.0, 0.0, 4.0, 2.5)]
        gds = write_gds(self.path / "implant.gds", "implant", shapes)
        self.assertAlmostEqual(measure(gds, "implant"), 10.0, places=9)

    def test_child_instance_counts(self):
        child = ("inner", [(DIFF, 0.0, 0.0, 2.0, 2.0)], 3.0, 4.0)
        gds = write_gds(self.path / "outer.gds", "outer", [(MET1, 0.0, 0.0, 1.0, 1.0)], child)
        self.assertAlmostEqual(measure(gds, "outer"), 5.0 * 6.0, places=9)

    def test_child_instance_alone(self):
        child = ("inner", [(PSDM, 0.0, 0.0, 2.0, 1.5)], -7.0, 2.0)
        gds = write_gds(self.path / "outer.gds", "outer", [], child)
        self.assertAlmostEqual(measure(gds, "outer"), 3.0, places=9)

    def test_ratio_way_up(self):
        small = measure(write_gds(self.path / "small.gds", "small", [(MET1, 0.0, 0.0, 3.0, 2.5)]), "small")
        large = measure(write_gds(self.path / "large.gds", "large", [(MET1, 0.0, 0.0, 5.0, 3.0)]), "large")
        line = table_line("small", small, large)
        swapped = table_line("small", large, small)
        self.assertEqual(line.split()[1:3], ["7.50", "15.00"])
        self.assertEqual(swapped.split()[1:3], ["15.00", "7.50"])
        self.assertAlmostEqual(ratio_of(line), 0.5, places=3)
        self.assertAlmostEqual(ratio_of(swapped), 2.0, places=3)

    def test_missing_gds_fails(self):
        with self.assertRaisesRegex(AreaError, "no such GDS"):
            measure(self.path / "absent.gds", "absent")

    def test_garbled_gds_fails(self):
        gds = self.path / "garbled.gds"
        gds.write_text("HEADER 600\nthis is not a stream\n")
        with self.assertRaisesRegex(AreaError, "not a GDS stream"):
            measure(gds, "garbled")

    def test_truncated_gds_fails(self):
        gds = write_gds(self.path / "cut.gds", "cut", [(MET1, 0.0, 0.0, 3.0, 2.5)])
        data = gds.read_bytes()
        gds.write_bytes(data[:len(data) // 2])
        with self.assertRaisesRegex(AreaError, "unreadable GDS"):
            measure(gds, "cut")

    def test_other_top_cell_fails(self):
        gds = write_gds(self.path / "plate.gds", "other", [(MET1, 0.0, 0.0, 3.0, 2.5)])
        with self.assertRaisesRegex(AreaError, "no top cell plate"):
            measure(gds, "plate")

    def test_child_named_fails(self):
        child = ("inner", [(DIFF, 0.0, 0.0, 2.0, 2.0)], 0.0, 0.0)
        gds = write_gds(self.path / "outer.gds", "outer", [], child)
        with self.assertRaisesRegex(AreaError, "no top cell inner"):
            measure(gds, "inner")

    def test_empty_cell_fails(self):
        gds = write_gds(self.path / "empty.gds", "empty", [])
        with self.assertRaisesRegex(AreaError, "empty bounding box"):
            measure(gds, "empty")


class WindowedTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="area_measure_test_")
        self.addCleanup(self.folder.cleanup)
        self.gds = write_gds(Path(self.folder.name) / "plate.gds", "plate", [(MET1, 0.0, 0.0, 3.0, 2.5)])

    def test_grown_on_each_side(self):
        self.assertAlmostEqual(windowed(self.gds, "plate", 1.0, 0.5), 5.0 * 3.5, places=9)
        self.assertAlmostEqual(windowed(self.gds, "plate", 0.5, 1.0), 4.0 * 4.5, places=9)
        self.assertAlmostEqual(windowed(self.gds, "plate", 0.0, 0.0), measure(self.gds, "plate"), places=9)

    def test_missing_gds_fails(self):
        with self.assertRaisesRegex(AreaError, "no such GDS"):
            windowed(self.gds.with_name("absent.gds"), "absent", 1.0, 1.0)

    def test_negative_window_fails(self):
        with self.assertRaisesRegex(AreaError, "negative"):
            windowed(self.gds, "plate", -0.1, 1.0)


PIXEL = {"pair": {"w": 4.8, "l": 12.0}, "mirror": {"w": 7.5, "l": 12.0}, "ladder": {"w": 1.41, "l": 2.25},
         "light_window": 1.7}


class PixelPartsTest(unittest.TestCase):
    def test_parts(self):
        parts = {top: (drawings, window) for _, top, drawings, window in pixel_parts(PIXEL)}
        self.assertEqual(parts["pixel_pair"], ([("sky130_fd_pr__nfet_g5v0d10v5", "w 4.8 l 12 nf 1 guard 1")] * 2, None))
        self.assertEqual(parts["pixel_mirror"], ([("sky130_fd_pr__pfet_g5v0d10v5", "w 7.5 l 12 nf 1 guard 1")] * 2, None))
        self.assertEqual(parts["pixel_ladder"], ([("sky130_fd_pr__res_high_po_1p41", "w 1.41 l 2.25 guard 1")] * 2, None))
        self.assertEqual(parts["pixel_pnp"], ([("sky130_fd_pr__pnp_05v5_W0p68L0p68", "")], (1.7, 1.7)))

    def test_window_along_x(self):
        parts = pixel_parts(dict(PIXEL, light_window_x=2.5))
        self.assertEqual(parts[-1][3], (2.5, 1.7))
        self.assertIn("x 2.5 y 1.7", parts[-1][0])

    def test_missing_size_fails(self):
        for key in ["pair", "mirror", "ladder", "light_window"]:
            with self.subTest(key=key):
                pixel = {name: value for name, value in PIXEL.items() if name != key}
                with self.assertRaisesRegex(AreaError, f"no {key}"):
                    pixel_parts(pixel)

    def test_ladder_without_gencell_fails(self):
        with self.assertRaisesRegex(AreaError, "no res_high_po gencell 1 um wide"):
            pixel_parts(dict(PIXEL, ladder={"w": 1.0, "l": 2.25}))


class CounterpartTest(unittest.TestCase):
    def test_mos(self):
        self.assertEqual(counterpart("nfet_g5v0d10v5_w4p8_l12_f1"),
                         [("sky130_fd_pr__nfet_g5v0d10v5", "w 4.8 l 12 nf 1 guard 1")])
        self.assertEqual(counterpart("pfet_g5v0d10v5_w5_l20_f4"),
                         [("sky130_fd_pr__pfet_g5v0d10v5", "w 5 l 20 nf 4 guard 1")])

    def test_pair_is_two_cells(self):
        self.assertEqual(counterpart("pair_nfet_w4p8_l12_f2"),
                         [("sky130_fd_pr__nfet_g5v0d10v5", "w 4.8 l 12 nf 2 guard 1")] * 2)

    def test_mirror_is_one_and_ratio_cells(self):
        self.assertEqual(counterpart("mirror_pfet_w7p5_l12_r1"),
                         [("sky130_fd_pr__pfet_g5v0d10v5", "w 7.5 l 12 nf 1 guard 1")] * 2)
        self.assertEqual(len(counterpart("mirror_nfet_w1_l0p5_r3")), 4)

    def test_resistor(self):
        self.assertEqual(counterpart("res_high_po_w1p41_l2p25_s1"),
                         [("sky130_fd_pr__res_high_po_1p41", "w 1.41 l 2.25 guard 1")])

    def test_no_counterpart(self):
        for cell in ["res_high_po_w1p41_l2p25_s2", "res_high_po_w1_l2_s1", "pnp_05v5_w0p68_window1p7",
                     "nfet_g5v0d10v5_w1_l0p5_f0", "mirror_nfet_w1_l0p5_r0", "pixel", "nfet_g5v0d10v5_w1_l0p5_f1_x"]:
            with self.subTest(cell=cell):
                self.assertEqual(counterpart(cell), [])


if __name__ == "__main__":
    run_tests()
