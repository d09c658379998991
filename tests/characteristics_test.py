#!/usr/bin/env python3
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import characteristics  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


class CharacteristicsTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def values(self, text):
        path = Path(self.folder.name) / "values.csv"
        path.write_text(HEADER + text)
        return characteristics.read_values(path)

    def test_least_typical_greatest_in_both_orders(self):
        row = [{"name": "slope", "min": 0.45, "max": 0.55}]
        for text in ("slope,tt,0.50,,layout\nslope,ss_hot,0.455,,layout\nslope,ff_cold,0.547,,layout\n",
                     "slope,ff_cold,0.547,,layout\nslope,ss_hot,0.455,,layout\nslope,tt,0.50,,layout\n"):
            (name, limit, least, typical, greatest, count), = characteristics.characteristics(row, self.values(text))
            self.assertEqual((least, typical, greatest, count), (0.455, 0.50, 0.547, 3))
            self.assertEqual(limit, "0.45 to 0.55")

    def test_sampled_row_takes_the_bounded_side(self):
        text = ('dev,"tt, 3sigma of 40 samples",0.09,%,layout\ndev,"tt, 3sigma of 40 samples",1.25,%,layout\n'
                'dev,"ff_cold, 3sigma of 40 samples",1.33,%,layout\ndev,"ff_cold, 3sigma of 40 samples",0.08,%,layout\n')
        row = [{"name": "dev", "max": 2.0, "unit": "%", "statistic": "3sigma"}]
        (name, limit, least, typical, greatest, count), = characteristics.characteristics(row, self.values(text))
        self.assertEqual((least, typical, greatest, count), (1.25, 1.25, 1.33, 2))
        self.assertEqual(limit, "at most 2 %")
        low = [{"name": "dev", "min": 0.0, "statistic": "3sigma"}]
        (_, _, least, _, greatest, _), = characteristics.characteristics(low, self.values(text))
        self.assertEqual((least, greatest), (0.08, 0.09))

    def test_missing_or_garbled_input_fails(self):
        row = [{"name": "slope", "min": 0.45}]
        with self.assertRaises(characteristics.TableError):
            characteristics.characteristics(row, self.values("other,tt,1,,layout\n"))
        with self.assertRaises(characteristics.TableError):
            self.values("slope,tt,nope,,layout\n")
        with self.assertRaises(characteristics.TableError):
            characteristics.read_values(Path(self.folder.name) / "none.csv")
        garbled = Path(self.folder.name) / "garbled.csv"
        garbled.write_text("a,b\n1,2\n")
        with self.assertRaises(characteristics.TableError):
            characteristics.read_values(garbled)
        with self.assertRaises(characteristics.TableError):
            characteristics.characteristics([{"name": "slope"}], self.values("slope,tt,1,,layout\n"))


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=2).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or not result.testsRun else 0)
