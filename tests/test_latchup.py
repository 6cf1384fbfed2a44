import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout

import klayout.db as db

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import latchup

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)


def n_strip(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03))]


class Layouts(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def gds(self, shapes, name="case.gds"):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("case")
        for (layer, datatype), box in shapes:
            cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
        path = os.path.join(self.folder, name)
        layout.write(path)
        return path

    def run_check(self, path, *options):
        output = io.StringIO()
        with redirect_stdout(output):
            status = latchup.main([path, *options])
        return status, output.getvalue()

    def judged(self, shapes):
        n_active, ties, dbu = latchup.regions(self.gds(shapes))
        return latchup.judge(n_active, ties, dbu, 20.0)


class Distances(Layouts):
    def test_tie_on_one_side(self):
        beyond, reach = self.judged(n_strip(0, 0, 50, 30) + tie(0, -1.32, 50, -1.0))
        self.assertAlmostEqual(reach, 31.0)
        self.assertEqual(len(beyond), 1)
        self.assertAlmostEqual(beyond[0].bottom, 19.0, places=2)
        self.assertAlmostEqual(beyond[0].top, 30.0, places=2)
        self.assertAlmostEqual(beyond[0].width(), 50.0, places=2)

    def test_ties_on_both_sides(self):
        beyond, reach = self.judged(n_strip(0, 0, 50, 30) + tie(0, -1.32, 50, -1.0) + tie(0, 31.0, 50, 31.32))
        self.assertEqual(beyond, [])
        self.assertAlmostEqual(reach, 16.0)

    def test_limit_edge(self):
        inside, reach_inside = self.judged(n_strip(0, 1, 10, 19.9) + tie(0, -0.32, 10, 0))
        outside, reach_outside = self.judged(n_strip(0, 1, 10, 20.1) + tie(0, -0.32, 10, 0))
        self.assertEqual(inside, [])
        self.assertAlmostEqual(reach_inside, 20.0)
        self.assertEqual(len(outside), 1)
        self.assertAlmostEqual(outside[0].bottom, 20.0, places=2)
        self.assertAlmostEqual(reach_outside, 20.5)

    def test_farthest_of_two_in_both_orders(self):
        near = n_strip(0, 5, 10, 10.32)
        far = n_strip(50, 5, 60, 25.32)
        ground = tie(0, 0, 100, 0.32)
        for shapes in (near + far + ground, far + near + ground):
            beyond, reach = self.judged(shapes)
            self.assertAlmostEqual(reach, 25.0)
            self.assertEqual(len(beyond), 1)
            self.assertAlmostEqual(beyond[0].left, 50.0, places=2)
            self.assertAlmostEqual(beyond[0].bottom, 20.32, places=2)

    def test_well_layers(self):
        # an n-well tie and a pmos far from the substrate tie, and the pmos is no substrate tie
        ntap = n_strip(100, 0, 101, 1) + [(NWELL, (99, -1, 102, 2))]
        pmos = tie(30, 0, 31, 1) + [(NWELL, (29, -1, 32, 2))]
        beyond, reach = self.judged(n_strip(0, 0, 1, 1) + tie(0, -0.5, 1, -0.3) + ntap)
        self.assertEqual(beyond, [])
        self.assertLess(reach, 2.0)
        beyond, reach = self.judged(n_strip(0, 0, 1, 1) + tie(0, -30.5, 1, -30.3) + pmos)
        self.assertEqual(len(beyond), 1)
        self.assertAlmostEqual(reach, 31.5)


class Reports(Layouts):
    def test_pass_and_fail(self):
        status, text = self.run_check(self.gds(n_strip(0, 0, 50, 30) + tie(0, -1.32, 50, -1.0) + tie(0, 31.0, 50, 31.32)))
        self.assertEqual(status, 0)
        self.assertIn("within 16.0 um", text)
        self.assertIn("parts beyond the limit: 0", text)
        status, text = self.run_check(self.gds(n_strip(0, 0, 50, 30) + tie(0, -1.32, 50, -1.0)))
        self.assertEqual(status, 1)
        self.assertIn("(0.00, 19.00) to (50.00, 30.00)", text)
        self.assertIn("parts beyond the limit: 1", text)

    def test_no_tie(self):
        status, text = self.run_check(self.gds(n_strip(0, 0, 5, 5)))
        self.assertEqual(status, 1)
        self.assertIn("no substrate tie", text)

    def test_missing_file(self):
        status, text = self.run_check(os.path.join(self.folder, "absent.gds"))
        self.assertEqual(status, 2)

    def test_garbled_file(self):
        path = os.path.join(self.folder, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
        status, text = self.run_check(path)
        self.assertEqual(status, 2)

    def test_no_n_diffusion(self):
        status, text = self.run_check(self.gds(tie(0, 0, 5, 5)))
        self.assertEqual(status, 2)

    def test_unknown_top_cell(self):
        status, text = self.run_check(self.gds(n_strip(0, 0, 5, 5)), "--top", "absent")
        self.assertEqual(status, 2)


class UntiedTail(unittest.TestCase):
    """The planted tests/faults/untied_tail.patch, built by Magic in a copy of the project."""

    def test_caught(self):
        netlists = os.path.join(ROOT, "build", "xschem")
        self.assertTrue(os.path.isdir(netlists), "build/xschem is missing, run make all first")
        rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic",
                              "ihp-sg13g2.magicrc")
        copy = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, copy)
        shutil.copytree(os.path.join(ROOT, "layout"), os.path.join(copy, "layout"))
        shutil.copytree(os.path.join(ROOT, "netlist"), os.path.join(copy, "netlist"))
        shutil.copytree(netlists, os.path.join(copy, "build", "xschem"))
        with open(os.path.join(ROOT, "tests", "faults", "untied_tail.patch")) as patch:
            subprocess.run(["patch", "-s", "-p1"], stdin=patch, cwd=copy, check=True)
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "layout/core.tcl"], cwd=copy, check=True,
                       stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, stdin=subprocess.DEVNULL, timeout=300)
        result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "latchup.py"),
                                 os.path.join(copy, "build", "layout", "core.gds")],
                                capture_output=True, text=True, timeout=300)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("parts beyond the limit: 1", result.stdout)
        self.assertIn("within 42.5 um", result.stdout)


if __name__ == "__main__":
    unittest.main()
