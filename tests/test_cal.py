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
        self.assertTrue(result["finished"])

    def test_search_still_busy_has_not_finished(self):
        self.assertFalse(cal.channel_result(case("channel_busy.log"))["finished"])

    def test_end_stop_is_read(self):
        result = cal.channel_result(case("channel_fault.log"))
        self.assertEqual((result["code_high"], result["cal_fault"]), (31, 1))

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
    def test_changes_of_state_and_code(self):
        self.assertEqual(cal.code_trace(case("trace.txt")), [
            (0.0, 0, 0, 0), (1e-6, 0, 0, 16), (2e-6, 1, 0, 0), (3e-6, 1, 0, 16), (4e-6, 1, 0, 24),
            (5e-6, 1, 0, 20), (6e-6, 1, 0, 22), (7e-6, 1, 0, 21), (8e-6, 1, 1, 0), (9e-6, 1, 1, 16),
            (10e-6, 1, 1, 8), (11e-6, 1, 1, 12), (12e-6, 1, 1, 10), (13e-6, 1, 1, 11), (14e-6, 0, 0, 20)])

    def test_edge_between_two_codes_is_dropped(self):
        self.assertEqual(cal.code_trace(case("trace_glitch.txt")), [(0.0, 1, 0, 24), (1.000004e-6, 1, 0, 20)])

    def test_swapped_columns_fail(self):
        with self.assertRaises(ValueError):
            cal.code_trace(case("trace_swapped.txt"))

    def test_garbled_row_fails(self):
        with self.assertRaises(ValueError):
            cal.code_trace(case("trace_garbled.txt"))

    def test_missing_trace_fails(self):
        with self.assertRaises(ValueError):
            cal.code_trace(case("no_such.txt"))


class Convergence(unittest.TestCase):
    def test_last_trials_of_both_ranges(self):
        trace = cal.code_trace(case("trace.txt"))
        self.assertEqual(cal.search_result(trace, 0), 21)
        self.assertEqual(cal.search_result(trace, 1), 11)

    def test_codes_that_the_trials_allow(self):
        channel = cal.channel_result(case("channel_match.log"))
        self.assertTrue(cal.converged(channel, cal.code_trace(case("trace.txt"))))

    def test_codes_that_the_trials_do_not_allow(self):
        channel = cal.channel_result(case("channel_run.log"))
        self.assertFalse(cal.converged(channel, cal.code_trace(case("trace.txt"))))

    def test_search_that_never_ran(self):
        channel = cal.channel_result(case("channel_run.log"))
        channel["code_low"] = channel["code_high"] = 16
        self.assertFalse(cal.converged(channel, cal.code_trace(case("trace_idle.txt"))))

    def test_skipped_trial(self):
        trace = cal.code_trace(case("trace_skipped.txt"))
        with self.assertRaises(ValueError):
            cal.search_result(trace, 1)
        self.assertFalse(cal.converged(cal.channel_result(case("channel_match.log")), trace))

    def test_trial_that_does_not_follow(self):
        trace = [(0.0, 1, 0, 0), (1.0, 1, 0, 16), (2.0, 1, 0, 24), (3.0, 1, 0, 28), (4.0, 1, 0, 26), (5.0, 1, 0, 25)]
        self.assertEqual(cal.search_result(trace, 0), 25)
        broken = trace[:3] + [(3.0, 1, 0, 4)] + trace[4:]
        with self.assertRaises(ValueError):
            cal.search_result(broken, 0)

    def test_fault_or_busy_has_not_converged(self):
        trace = cal.code_trace(case("trace.txt"))
        for name in ("channel_busy.log", "channel_fault.log"):
            channel = cal.channel_result(case(name))
            channel["code_low"], channel["code_high"] = 20, 11
            self.assertFalse(cal.converged(channel, trace))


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
