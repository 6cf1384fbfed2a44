import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import post_logic_loss

DROP = 5e-6
SUPPLY = 3.0


def record(start, final, tau, t_event=DROP, delay=0.0, stop=45e-6, points=9000):
    times = [stop * index / points for index in range(points + 1)]
    begin = t_event + delay
    values = [start if time < begin else final + (start - final) * math.exp(-(time - begin) / tau) for time in times]
    return times, values


class TimeToLow(unittest.TestCase):
    def test_known_fall(self):
        # 3 V decaying from 1 us after the event with a 0.5 us time constant reaches 0.15 V after 1 + 0.5 ln 20 us
        t, line = record(SUPPLY, 0.0, 0.5e-6, delay=1e-6)
        result = post_logic_loss.time_to_low(t, line, [SUPPLY] * len(t), DROP)
        self.assertAlmostEqual(result, 1e-6 + 0.5e-6 * math.log(20), delta=0.02e-6)

    def test_threshold_follows_the_supply(self):
        t, line = record(SUPPLY, 0.0, 0.5e-6, delay=1e-6)
        low_supply = post_logic_loss.time_to_low(t, line, [SUPPLY / 2] * len(t), DROP)
        self.assertAlmostEqual(low_supply, 1e-6 + 0.5e-6 * math.log(40), delta=0.02e-6)

    def test_late_glitch_counts(self):
        t, line = record(SUPPLY, 0.0, 0.2e-6)
        line = [SUPPLY if 20e-6 <= time < 20.5e-6 else value for time, value in zip(t, line)]
        result = post_logic_loss.time_to_low(t, line, [SUPPLY] * len(t), DROP)
        self.assertAlmostEqual(result, 15.5e-6, delta=0.02e-6)

    def test_line_that_stays_high_fails(self):
        t, line = record(SUPPLY, SUPPLY, 1e-6)
        with self.assertRaises(ValueError):
            post_logic_loss.time_to_low(t, line, [SUPPLY] * len(t), DROP)

    def test_line_low_before_the_event_fails(self):
        t, line = record(0.0, SUPPLY, 0.5e-6)
        with self.assertRaises(ValueError):
            post_logic_loss.time_to_low(t, line, [SUPPLY] * len(t), DROP)
        t, line = record(0.0, 0.0, 0.5e-6)
        with self.assertRaises(ValueError):
            post_logic_loss.time_to_low(t, line, [SUPPLY] * len(t), DROP)

    def test_event_outside_record_fails(self):
        t, line = record(SUPPLY, 0.0, 0.5e-6)
        with self.assertRaises(ValueError):
            post_logic_loss.time_to_low(t, line, [SUPPLY] * len(t), 50e-6)

    def test_ragged_record_fails(self):
        t, line = record(SUPPLY, 0.0, 0.5e-6)
        with self.assertRaises(ValueError):
            post_logic_loss.time_to_low(t, line[:-1], [SUPPLY] * len(t), DROP)
        with self.assertRaises(ValueError):
            post_logic_loss.time_to_low(list(reversed(t)), line, [SUPPLY] * len(t), DROP)


class TimeToReturn(unittest.TestCase):
    def test_known_return(self):
        t, output = record(0.0, 0.9e-6, 0.4e-6, delay=1e-6)
        result = post_logic_loss.time_to_return(t, output, DROP, 0.9e-6)
        self.assertAlmostEqual(result, 1e-6 + 0.4e-6 * math.log(100), delta=0.02e-6)

    def test_wrong_level_fails(self):
        # an output resting 2 % off the reference, as at the calibration code, never counts as back
        t, output = record(0.0, 0.918e-6, 0.4e-6)
        with self.assertRaises(ValueError):
            post_logic_loss.time_to_return(t, output, DROP, 0.9e-6)

    def test_swapped_sign_fails(self):
        t, output = record(0.0, 0.9e-6, 0.4e-6)
        with self.assertRaises(ValueError):
            post_logic_loss.time_to_return(t, output, DROP, -0.9e-6)

    def test_output_already_back_fails(self):
        t, output = record(0.9e-6, 0.9e-6, 0.4e-6)
        with self.assertRaises(ValueError):
            post_logic_loss.time_to_return(t, output, DROP, 0.9e-6)


class LogicLossScript(unittest.TestCase):
    def run_post(self, log, columns):
        with tempfile.TemporaryDirectory() as folder:
            if log is not None:
                with open(os.path.join(folder, "run.log"), "w") as handle:
                    handle.write(log)
            if columns is not None:
                with open(os.path.join(folder, "logic_loss.txt"), "w") as handle:
                    for row in zip(*columns):
                        handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
            env = dict(os.environ, SIGNOFF_DIR=folder)
            return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post_logic_loss.py")],
                                  capture_output=True, text=True, env=env)

    def columns(self):
        t, output = record(0.0, 0.9e-6, 0.4e-6, delay=1e-6)
        _, cal_h = record(SUPPLY, 0.0, 0.5e-6, delay=1e-6)
        return [t, output, t, cal_h, t, [SUPPLY] * len(t)]

    def test_prints_both_times(self):
        result = self.run_post("drop_us = 5.0\noutput_reference_ua = 0.9\n", self.columns())
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertAlmostEqual(float(figures["cal_low_us"]), 1 + 0.5 * math.log(20), delta=0.02)
        self.assertAlmostEqual(float(figures["out_back_us"]), 1 + 0.4 * math.log(100), delta=0.02)

    def test_missing_reference_fails(self):
        self.assertNotEqual(self.run_post("drop_us = 5.0\n", self.columns()).returncode, 0)

    def test_unsolved_point_fails(self):
        log = "drop_us = 5.0\nWarning: transient op started\noutput_reference_ua = 0.9\n"
        self.assertNotEqual(self.run_post(log, self.columns()).returncode, 0)

    def test_missing_or_short_record_fails(self):
        log = "drop_us = 5.0\noutput_reference_ua = 0.9\n"
        self.assertNotEqual(self.run_post(log, None).returncode, 0)
        self.assertNotEqual(self.run_post(log, self.columns()[:4]).returncode, 0)


if __name__ == "__main__":
    unittest.main()
