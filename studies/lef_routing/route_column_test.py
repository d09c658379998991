#!/usr/bin/env python3
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent))
import route_column as study  # noqa: E402

LAYERS = {
    "met1": ("ROUTING", "HORIZONTAL", 340, 170, 140),
    "via": ("CUT", None, None, None, 150),
    "met2": ("ROUTING", "VERTICAL", 460, 230, 140),
}

VIAS = {"M1M2_PR": [("met1", (-115, -85, 115, 85)), ("via", (-75, -75, 75, 75)), ("met2", (-85, -115, 85, 115))]}

# a window from x 1000 to 3000 and y 1000 to 2000
WINDOW = (1000, 1000, 3000, 2000)


def nets(*wires):
    body = "".join(f"    - n{number} ( PIN a{number} ) ( PIN b{number} ) + USE SIGNAL\n      + ROUTED {wire} ;\n"
                   for number, wire in enumerate(wires))
    return f"NETS {len(wires)} ;\n{body}END NETS\n"


def covered(*wires):
    shapes, _ = study.routed_shapes(nets(*wires), LAYERS, VIAS)
    return [(layer, kind, study.overlap(box, WINDOW)) for _, layer, kind, box in shapes]


class RoutedShapesTest(unittest.TestCase):

    def test_segment_ending_on_the_edge_covers_nothing(self):
        # the end extends by half the width, 70 nm, past its point
        self.assertEqual(covered("met2 ( 2000 0 ) ( * 930 )"), [("met2", "segment", 0)])

    def test_segment_5_nm_in_covers_its_width(self):
        self.assertEqual(covered("met2 ( 2000 0 ) ( * 935 )"), [("met2", "segment", 5 * 140)])

    def test_zero_extension_is_kept(self):
        self.assertEqual(covered("met2 ( 2000 0 ) ( * 1000 0 )"), [("met2", "segment", 0)])
        self.assertEqual(covered("met2 ( 2000 0 ) ( * 1005 0 )"), [("met2", "segment", 5 * 140)])

    def test_either_end_in_either_order(self):
        self.assertEqual(covered("met1 ( 0 1500 ) ( 935 * )"), [("met1", "segment", 5 * 140)])
        self.assertEqual(covered("met1 ( 935 1500 ) ( 0 * )"), [("met1", "segment", 5 * 140)])
        self.assertEqual(covered("met1 ( 4000 1500 ) ( 3065 * )"), [("met1", "segment", 5 * 140)])

    def test_via_pads_and_patches(self):
        found = covered("met1 ( 500 1500 ) ( 1000 * ) NEW met1 ( 1000 1500 ) M1M2_PR "
                        "NEW met1 ( 1000 1500 ) RECT ( -200 -70 200 70 )")
        self.assertEqual(found, [("met1", "segment", 70 * 140), ("met1", "via", 115 * 170),
                                 ("met2", "via", 85 * 230), ("met1", "patch", 200 * 140)])

    def test_width_given_on_the_wire(self):
        self.assertEqual(covered("met2 300 ( 2000 0 ) ( * 1005 0 )"), [("met2", "segment", 5 * 300)])

    def test_faults_are_refused(self):
        faults = {
            "no NETS section": "DESIGN lef_routing ;\n",
            "announces 2 nets": nets("met2 ( 0 0 ) ( * 10 )").replace("NETS 1", "NETS 2"),
            "neither the DEF nor": nets("met1 ( 0 0 ) M9M10_PR"),
            "diagonal": nets("met1 ( 0 0 ) ( 10 10 )"),
            "no routing layer": nets("via ( 0 0 ) ( 10 0 )"),
            "before any point": nets("met1 M1M2_PR"),
        }
        for says, text in faults.items():
            with self.subTest(says=says):
                with self.assertRaises(study.StudyError) as raised:
                    study.routed_shapes(text, LAYERS, VIAS)
                self.assertIn(says, str(raised.exception))


class InputTest(unittest.TestCase):

    def run_study(self, *arguments, environment=None):
        output = io.StringIO()
        with mock.patch.dict(os.environ, environment or {}), redirect_stdout(output):
            code = study.main(list(arguments))
        return code, output.getvalue()

    def test_missing_lef_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            code, output = self.run_study("--lef", f"{folder}/absent.lef", "--out", folder)
        self.assertEqual(code, 1)
        self.assertIn("absent.lef: no such file", output)

    def test_pdk_root_unset_fails(self):
        with mock.patch.dict(os.environ):
            os.environ.pop("PDK_ROOT", None)
            code, output = self.run_study()
        self.assertEqual(code, 1)
        self.assertIn("PDK_ROOT is not set", output)

    def test_garbled_gds_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            gds, lef, tech = (Path(folder) / name for name in ("column.gds", "column.lef", "tech.lef"))
            gds.write_text("not a stream\n")
            lef.write_text("MACRO column\n    SIZE 10 BY 10 ;\nEND column\n")
            tech.write_text("LAYER met1\n  TYPE ROUTING ;\nEND met1\n")
            code, output = self.run_study("--lef", str(lef), "--gds", str(gds), "--tech", str(tech), "--out", folder)
        self.assertEqual(code, 1)
        self.assertIn("not a GDSII stream", output)

    def test_missing_pin_fails(self):
        with self.assertRaises(study.StudyError):
            study.pin_shape("MACRO column\n    PIN V0\n    END V0\nEND column\n", "V0")


if __name__ == "__main__":
    unittest.main(verbosity=2)
