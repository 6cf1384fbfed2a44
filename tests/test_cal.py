import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "cal"))
import calibrate as cal  # noqa: E402

CASES = os.path.join(HERE, "cases", "cal")


def case(name):
    return os.path.join(CASES, name)


class ChannelResult(unittest.TestCase):
    def test_codes_and_gain_errors(self):
        result = cal.channel_result(case("channel_run.log"))
        self.assertEqual((result["code_low"], result["code_high"]), (13, 19))
        self.assertAlmostEqual(result["gain_error_low_pct"], 0.4, places=6)
        self.assertAlmostEqual(result["gain_error_high_pct"], -1.0, places=6)
        self.assertTrue(result["converged"])

    def test_search_still_busy_has_not_converged(self):
        self.assertFalse(cal.channel_result(case("channel_busy.log"))["converged"])

    def test_end_stop_with_fault_has_not_converged(self):
        result = cal.channel_result(case("channel_fault.log"))
        self.assertEqual(result["code_high"], 31)
        self.assertFalse(result["converged"])

    def test_half_code_fails(self):
        with self.assertRaises(ValueError):
            cal.channel_result(case("channel_half_code.log"))

    def test_missing_code_fails(self):
        with self.assertRaises(ValueError):
            cal.channel_result(case("channel_no_code.log"))

    def test_missing_log_fails(self):
        with self.assertRaises(ValueError):
            cal.channel_result(case("no_such.log"))


class CodeTrace(unittest.TestCase):
    def test_changes_of_code_and_range(self):
        self.assertEqual(cal.code_trace(case("trace.txt")), [
            (0.0, 0, 0), (1e-6, 0, 16), (3e-6, 0, 8), (4e-6, 0, 13), (5e-6, 1, 13), (6e-6, 1, 17)])

    def test_edge_between_two_codes_is_dropped(self):
        self.assertEqual(cal.code_trace(case("trace_glitch.txt")), [(0.0, 0, 24), (1.000004e-6, 0, 20)])

    def test_swapped_columns_fail(self):
        with self.assertRaises(ValueError):
            cal.code_trace(case("trace_swapped.txt"))

    def test_garbled_row_fails(self):
        with self.assertRaises(ValueError):
            cal.code_trace(case("trace_garbled.txt"))

    def test_missing_trace_fails(self):
        with self.assertRaises(ValueError):
            cal.code_trace(case("no_such.txt"))


class Sweep(unittest.TestCase):
    def read(self, name):
        with open(case(name)) as handle:
            return cal.read_sweep(handle.read())

    def test_known_gain_errors(self):
        figures = cal.sweep_figures(self.read("sweep_good.txt"))
        self.assertAlmostEqual(figures["low"]["gain_error_pct"], 1.0, places=6)
        self.assertAlmostEqual(figures["high"]["gain_error_pct"], -2.5, places=6)

    def test_worst_error_in_either_order(self):
        points = [(0, 1e-7, 1.02e-7), (0, 1e-6, 0.97e-6), (0, 2e-6, 2.0e-6),
                  (1, 2e-6, 4e-8), (1, 1e-5, 2e-7), (1, 1e-4, 2e-6)]
        forward = cal.sweep_figures(points)["low"]["gain_error_pct"]
        backward = cal.sweep_figures(list(reversed(points)))["low"]["gain_error_pct"]
        self.assertAlmostEqual(forward, -3.0, places=6)
        self.assertAlmostEqual(backward, -3.0, places=6)

    def test_unfinished_sweep_fails(self):
        with self.assertRaises(ValueError):
            self.read("sweep_unfinished.txt")

    def test_nan_output_fails(self):
        with self.assertRaises(ValueError):
            self.read("sweep_nan.txt")

    def test_sweep_without_a_range_fails(self):
        with self.assertRaises(ValueError):
            cal.sweep_figures([(0, 1e-7, 1e-7), (0, 1e-6, 1e-6), (0, 2e-6, 2e-6)])


class Points(unittest.TestCase):
    def test_sweep_covers_each_range_end_to_end(self):
        low = cal.sweep_points("low")
        self.assertAlmostEqual(low[0][1], 50e-9)
        self.assertAlmostEqual(low[-1][1], 2e-6)
        high = cal.sweep_points("high")
        self.assertEqual({flag for flag, _ in high}, {1})
        self.assertAlmostEqual(high[-1][1], 100e-6)


if __name__ == "__main__":
    unittest.main()
