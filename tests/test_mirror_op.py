import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import post_input_dc
import post_mirror_op

THERMAL_27C = 8.617333262e-5 * 300.15


def operating_point(ic, slope, ids=1e-6, thermal=THERMAL_27C):
    gm = ids * 2 / (1 + math.sqrt(1 + 4 * ic)) / (slope * thermal)
    return gm, (slope - 1) * gm, ids


class InversionCoefficient(unittest.TestCase):
    def test_known_points(self):
        for ic in (0.01, 0.1, 2.0):
            gm, gmb, ids = operating_point(ic, 1.3)
            self.assertAlmostEqual(post_mirror_op.inversion_coefficient(gm, gmb, ids, 27), ic, delta=1e-6 * max(ic, 1))

    def test_slope_factor_counts(self):
        # ignoring gmb reads the same point near IC 0.6 instead of 0.1
        gm, gmb, ids = operating_point(0.1, 1.3)
        self.assertGreater(post_mirror_op.inversion_coefficient(gm, 0.0, ids, 27), 0.4)

    def test_temperature_counts(self):
        gm, gmb, ids = operating_point(0.1, 1.3, thermal=8.617333262e-5 * 233.15)
        self.assertAlmostEqual(post_mirror_op.inversion_coefficient(gm, gmb, ids, -40), 0.1, delta=1e-6)
        gm, gmb, ids = operating_point(0.1, 1.3)
        self.assertGreater(post_mirror_op.inversion_coefficient(gm, gmb, ids, -40), 0.4)

    def test_reverse_or_dead_point_fails(self):
        with self.assertRaises(ValueError):
            post_mirror_op.inversion_coefficient(1e-5, 3e-6, -1e-6, 27)
        with self.assertRaises(ValueError):
            post_mirror_op.inversion_coefficient(0.0, 0.0, 1e-6, 27)

    def test_beyond_weak_inversion_limit_fails(self):
        gm, gmb, ids = operating_point(0.1, 1.3)
        with self.assertRaises(ValueError):
            post_mirror_op.inversion_coefficient(2 * gm, gmb, ids, 27)


class MirrorOpScript(unittest.TestCase):
    def run_post(self, log):
        with tempfile.TemporaryDirectory() as folder:
            if log is not None:
                with open(os.path.join(folder, "run.log"), "w") as handle:
                    handle.write(log)
            env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_TEMP="27")
            return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post_mirror_op.py")],
                                  capture_output=True, text=True, env=env)

    def test_prints_both_devices(self):
        unit = operating_point(0.05, 1.33)
        output = operating_point(0.08, 1.33, ids=2.15e-6)
        log = "".join(f"{name}_{key} = {value:.10e}\n" for name, point in (("unit", unit), ("output", output))
                      for key, value in zip(("gm", "gmb", "ids"), point))
        result = self.run_post(log)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("unit_ic = 0.05\n", result.stdout)
        self.assertIn("output_ic = 0.08\n", result.stdout)

    def test_missing_value_fails(self):
        result = self.run_post("unit_gm = 1e-5\nunit_gmb = 3e-6\n")
        self.assertNotEqual(result.returncode, 0)

    def test_missing_log_fails(self):
        self.assertNotEqual(self.run_post(None).returncode, 0)


def sweep(output, unit):
    return {post_input_dc.OUTPUT_DRAIN: output, post_input_dc.UNIT_DRAIN: unit}


class DrainMatch(unittest.TestCase):
    def test_known_distance(self):
        self.assertAlmostEqual(post_input_dc.drain_match_mv(sweep([0.40, 0.45], [0.401, 0.447])), 3.0, places=9)

    def test_sign_does_not_matter(self):
        self.assertAlmostEqual(post_input_dc.drain_match_mv(sweep([0.30], [0.305])), 5.0, places=9)
        self.assertAlmostEqual(post_input_dc.drain_match_mv(sweep([0.305], [0.30])), 5.0, places=9)

    def test_worst_of_both_ranges_in_either_order(self):
        low, high = sweep([0.3, 0.4], [0.302, 0.4]), sweep([0.5], [0.507])
        self.assertAlmostEqual(post_input_dc.drain_match_mv(low, high), 7.0, places=9)
        self.assertAlmostEqual(post_input_dc.drain_match_mv(high, low), 7.0, places=9)

    def test_missing_node_fails(self):
        with self.assertRaises(ValueError):
            post_input_dc.drain_match_mv({post_input_dc.OUTPUT_DRAIN: [0.4]})

    def test_empty_or_ragged_sweep_fails(self):
        with self.assertRaises(ValueError):
            post_input_dc.drain_match_mv(sweep([], []))
        with self.assertRaises(ValueError):
            post_input_dc.drain_match_mv(sweep([0.4, 0.5], [0.4]))
        with self.assertRaises(ValueError):
            post_input_dc.drain_match_mv()


if __name__ == "__main__":
    unittest.main()
