import cmath
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure


def first_order_step(start, final, tau, t_step, stop, points=4000):
    times = [stop * index / points for index in range(points + 1)]
    values = [start if time < t_step else final + (start - final) * math.exp(-(time - t_step) / tau) for time in times]
    return times, values


def two_pole_loop(gain, pole1, pole2, freqs):
    values = [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in freqs]
    return [v.real for v in values], [v.imag for v in values]


def log_sweep(start, stop, points):
    return [start * (stop / start) ** (index / (points - 1)) for index in range(points)]


class Files(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name


class ReadColumns(Files):
    def test_columns_in_order(self):
        path = self.write(" 1.0e-6  2.0e-6  1.0e-6 -3.5e-3\n 2.0e-6  4.0e-6  2.0e-6 -3.0e-3\n")
        columns = measure.read_columns(path)
        self.assertEqual(len(columns), 4)
        self.assertEqual(columns[1], [2.0e-6, 4.0e-6])
        self.assertEqual(columns[3], [-3.5e-3, -3.0e-3])

    def test_missing_file_fails(self):
        with self.assertRaises(ValueError):
            measure.read_columns("/nonexistent/wacrssi/none.txt")

    def test_empty_file_fails(self):
        with self.assertRaises(ValueError):
            measure.read_columns(self.write("\n\n"))

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            measure.read_columns(self.write("1.0 2.0\n3.0 nonsense\n"))

    def test_ragged_row_fails(self):
        with self.assertRaises(ValueError):
            measure.read_columns(self.write("1.0 2.0\n3.0\n"))

    def test_nan_fails(self):
        with self.assertRaises(ValueError):
            measure.read_columns(self.write("1.0 nan\n"))


class ReadTable(Files):
    def test_named_columns(self):
        path = self.write(" time iout v(in)\n 0.0 1e-7 1.5\n 1e-6 2e-7 1.49\n")
        table = measure.read_table(path)
        self.assertEqual(sorted(table), ["iout", "time", "v(in)"])
        self.assertEqual(table["iout"], [1e-7, 2e-7])
        self.assertEqual(table["v(in)"], [1.5, 1.49])

    def test_complex_vector(self):
        path = self.write(" frequency loop_gain loop_gain\n 10 19.6 -0.08\n 20 19.5 -0.16\n")
        table = measure.read_table(path)
        self.assertEqual(table["loop_gain"], [complex(19.6, -0.08), complex(19.5, -0.16)])
        self.assertEqual(table["frequency"], [10, 20])

    def test_no_header_fails(self):
        with self.assertRaises(ValueError):
            measure.read_table(self.write(" 1.0 2.0\n 3.0 4.0\n"))

    def test_header_and_columns_disagree(self):
        with self.assertRaises(ValueError):
            measure.read_table(self.write(" time iout\n 1.0 2.0 3.0\n"))

    def test_missing_file_fails(self):
        with self.assertRaises(ValueError):
            measure.read_table("/nonexistent/wacrssi/none.txt")


class ReadLogValues(Files):
    def test_last_value_of_each(self):
        path = self.write("iout_low            =  -9.970000e-07 from=  2.95e-04 to=  3.0e-04\ncode_low = 1.6e+01\ncode_low = 1.7e+01\n")
        values = measure.read_log_values(path, ["iout_low", "code_low"])
        self.assertEqual(values, {"iout_low": -9.97e-07, "code_low": 17.0})

    def test_name_is_matched_whole(self):
        path = self.write("iout_low_extra = 5\niout_low = 3\n")
        self.assertEqual(measure.read_log_values(path, ["iout_low"]), {"iout_low": 3.0})

    def test_missing_value_fails(self):
        with self.assertRaises(ValueError):
            measure.read_log_values(self.write("code_low = 16\n"), ["iout_low"])

    def test_failed_measure_fails(self):
        with self.assertRaises(ValueError):
            measure.read_log_values(self.write("iout_low = failed\n"), ["iout_low"])

    def test_missing_log_fails(self):
        with self.assertRaises(ValueError):
            measure.read_log_values("/nonexistent/wacrssi/run.log", ["iout_low"])


class Line(unittest.TestCase):
    def test_exact_line(self):
        slope, intercept = measure.best_fit([1, 2, 3, 4], [5, 7, 9, 11])
        self.assertAlmostEqual(slope, 2.0)
        self.assertAlmostEqual(intercept, 3.0)
        self.assertAlmostEqual(measure.nonlinearity_pct([1, 2, 3, 4], [5, 7, 9, 11]), 0.0)

    def test_plain_fit(self):
        # least squares through (1, 1), (2, 2.1), (3, 3) is y = x + 1/30
        slope, intercept = measure.best_fit([1, 2, 3], [1, 2.1, 3])
        self.assertAlmostEqual(slope, 1.0)
        self.assertAlmostEqual(intercept, 1 / 30)

    def test_relative_fit(self):
        # weights 1, 1/4, 1/16 give y = 14/11 x - 10/33 from the normal equations
        slope, intercept = measure.best_fit([1, 2, 3], [1, 2, 4], relative=True)
        self.assertAlmostEqual(slope, 14 / 11)
        self.assertAlmostEqual(intercept, -10 / 33)

    def test_known_bow(self):
        # worst point is x = 3, where 4 stands against 116/33
        self.assertAlmostEqual(measure.nonlinearity_pct([1, 2, 3], [1, 2, 4]), 100 * 16 / 116)

    def test_bow_does_not_scale(self):
        self.assertAlmostEqual(measure.nonlinearity_pct([1, 2, 3], [10, 20, 40]), 100 * 16 / 116)
        self.assertAlmostEqual(measure.nonlinearity_pct([1, 2, 3], [0.1, 0.2, 0.4]), 100 * 16 / 116)

    def test_zero_reading_fails(self):
        with self.assertRaises(ValueError):
            measure.nonlinearity_pct([0, 1, 2], [0, 1, 2])

    def test_one_point_fails(self):
        with self.assertRaises(ValueError):
            measure.best_fit([1], [1])

    def test_unequal_lengths_fail(self):
        with self.assertRaises(ValueError):
            measure.best_fit([1, 2, 3], [1, 2])


class Settling(unittest.TestCase):
    def test_rising_step(self):
        tau = 1e-6
        times, values = first_order_step(100e-9, 1e-6, tau, 5e-6, 40e-6)
        # 0.9 uA of step decays to 10 nA (1 % of 1 uA) after tau * ln(90)
        self.assertAlmostEqual(measure.settling_time(times, values, 5e-6), tau * math.log(90), delta=0.03 * tau)

    def test_falling_step(self):
        tau = 0.1e-6
        times, values = first_order_step(100e-6, 10e-6, tau, 1e-6, 5e-6)
        # 90 uA of step decays to 0.1 uA (1 % of 10 uA) after tau * ln(900)
        self.assertAlmostEqual(measure.settling_time(times, values, 1e-6), tau * math.log(900), delta=0.03 * tau)

    def test_tolerance_is_used(self):
        tau = 1e-6
        times, values = first_order_step(0.0, 1.0, tau, 1e-6, 30e-6)
        self.assertAlmostEqual(measure.settling_time(times, values, 1e-6, tolerance=0.1), tau * math.log(10), delta=0.03 * tau)

    def test_ringing_counts_last_excursion(self):
        times = [index * 1e-7 for index in range(401)]
        values = [0.0 if t < 1e-6 else 1.0 + 0.5 * math.exp(-(t - 1e-6) / 2e-6) * math.cos(2 * math.pi * (t - 1e-6) / 1e-6) for t in times]
        settled = measure.settling_time(times, values, 1e-6)
        self.assertGreater(settled, 2e-6 * math.log(50) - 1e-6)
        self.assertLess(settled, 2e-6 * math.log(50) + 0.2e-6)

    def test_unsettled_record_fails(self):
        times, values = first_order_step(0.0, 1.0, 10e-6, 1e-6, 20e-6)
        with self.assertRaises(ValueError):
            measure.settling_time(times, values, 1e-6)

    def test_step_outside_record_fails(self):
        times, values = first_order_step(0.0, 1.0, 1e-6, 1e-6, 20e-6)
        with self.assertRaises(ValueError):
            measure.settling_time(times, values, 30e-6)

    def slow_tail(self):
        # a fast step to 0.98 and a slow 2 % creep to 1.0, which still moves inside the band at the end
        times = [index * 1e-8 for index in range(4001)]
        values = [0.0 if t < 1e-6 else 1.0 - 0.9 * math.exp(-(t - 1e-6) / 0.2e-6) - 0.02 * math.exp(-(t - 1e-6) / 30e-6)
                  for t in times]
        return times, values

    def test_drifting_record_uses_the_given_final_value(self):
        times, values = self.slow_tail()
        # the creep leaves the 1 % band of 1.0 after 30 us * ln 2; the record's own tail would say about 8 us
        self.assertAlmostEqual(measure.settling_time(times, values, 1e-6, final=1.0), 30e-6 * math.log(2), delta=0.2e-6)
        self.assertLess(measure.settling_time(times, values, 1e-6), 10e-6)

    def test_record_far_from_the_given_final_value_fails(self):
        times, values = self.slow_tail()
        with self.assertRaises(ValueError):
            measure.settling_time(times, values, 1e-6, final=1.05)


class FinalValue(Files):
    def test_one_value(self):
        self.assertEqual(measure.read_final(self.write("final\n 1.25e-06\n")), 1.25e-6)

    def test_beside_the_scale(self):
        self.assertEqual(measure.read_final(self.write("vdd final\n 3.3 -2.5e-06\n")), -2.5e-6)

    def test_two_rows_fail(self):
        with self.assertRaises(ValueError):
            measure.read_final(self.write("final\n 1e-06\n 2e-06\n"))

    def test_other_vector_fails(self):
        with self.assertRaises(ValueError):
            measure.read_final(self.write("iout\n 1e-06\n"))

    def test_garbled_and_missing_fail(self):
        with self.assertRaises(ValueError):
            measure.read_final(self.write("final\n nan\n"))
        with self.assertRaises(ValueError):
            measure.read_final(self.write("final\n 1e-6 x\n"))
        with self.assertRaises(ValueError):
            measure.read_final("/nonexistent/final.txt")


class PhaseMargin(unittest.TestCase):
    def test_two_pole_loop(self):
        # the crossing is placed exactly on the second pole, so the margin is 135 - atan(f2 / f1)
        pole1, pole2 = 1e3, 1e6
        gain = math.sqrt(2) * math.sqrt(1 + (pole2 / pole1) ** 2)
        freqs = log_sweep(1, 1e9, 2000)
        real, imag = two_pole_loop(gain, pole1, pole2, freqs)
        expected = 135 - math.degrees(math.atan(pole2 / pole1))
        self.assertAlmostEqual(measure.phase_margin(freqs, real, imag), expected, delta=0.2)

    def test_one_pole_loop(self):
        freqs = log_sweep(1, 1e9, 500)
        values = [1000 / (1 + 1j * f / 1e3) for f in freqs]
        margin = measure.phase_margin(freqs, [v.real for v in values], [v.imag for v in values])
        self.assertAlmostEqual(margin, 180 - math.degrees(math.atan(math.sqrt(1000 ** 2 - 1))), delta=0.2)

    def test_positive_feedback_fails(self):
        freqs = log_sweep(1, 1e9, 500)
        values = [-1000 / (1 + 1j * f / 1e3) for f in freqs]
        with self.assertRaises(ValueError):
            measure.phase_margin(freqs, [v.real for v in values], [v.imag for v in values])

    def test_no_crossing_fails(self):
        freqs = log_sweep(1, 1e3, 100)
        values = [1000 / (1 + 1j * f / 1e6) for f in freqs]
        with self.assertRaises(ValueError):
            measure.phase_margin(freqs, [v.real for v in values], [v.imag for v in values])

    def test_worst_of_two_crossings_in_either_order(self):
        freqs = [1, 2, 3, 4, 5, 6]
        first = [(10, 0), (0.5, -100), (2, -120), (0.5, -150), (0.1, -170), (0.05, -175)]
        second = [(10, 0), (0.5, -150), (2, -160), (0.5, -100), (0.1, -120), (0.05, -130)]
        for table in (first, second):
            values = [cmath.rect(magnitude, math.radians(angle)) for magnitude, angle in table]
            margin = measure.phase_margin(freqs, [v.real for v in values], [v.imag for v in values])
            crossings = []
            for (a, pa), (b, pb) in zip(table, table[1:]):
                if (a - 1) * (b - 1) < 0:
                    share = math.log(a) / (math.log(a) - math.log(b))
                    crossings.append(180 + pa + share * (pb - pa))
            self.assertAlmostEqual(margin, min(crossings), places=6)
            self.assertLess(margin, 60)

    def test_falling_frequency_fails(self):
        with self.assertRaises(ValueError):
            measure.phase_margin([2, 1], [10, 0.1], [0, 0])


class GainError(unittest.TestCase):
    def test_low_range(self):
        self.assertAlmostEqual(measure.gain_error_pct(0.98e-6, 1e-6, 1), -2.0)

    def test_high_range_ratio(self):
        self.assertAlmostEqual(measure.gain_error_pct(1.01e-6, 50e-6, 1 / 50), 1.0)
        self.assertAlmostEqual(measure.gain_error_pct(2.02e-6, 50e-6, 1 / 50), 102.0)

    def test_zero_input_fails(self):
        with self.assertRaises(ValueError):
            measure.gain_error_pct(1e-6, 0, 1)

    def test_worst_in_either_order(self):
        self.assertEqual(measure.worst([0.5, -1.2, 0.9]), -1.2)
        self.assertEqual(measure.worst([0.9, -1.2, 0.5]), -1.2)
        self.assertEqual(measure.worst([1.3, -1.2]), 1.3)
        self.assertEqual(measure.worst([-1.2, 1.3]), 1.3)

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(ValueError):
            measure.worst([])


class TrimStep(unittest.TestCase):
    def test_step_from_neighbours(self):
        self.assertAlmostEqual(measure.trim_step_pct(0.995, 1.0, 1.005), 0.5)
        self.assertAlmostEqual(measure.trim_step_pct(1.005, 1.0, 0.995), -0.5)

    def test_zero_nominal_fails(self):
        with self.assertRaises(ValueError):
            measure.trim_step_pct(1.0, 0.0, 1.0)

    def test_spread_in_either_order(self):
        self.assertAlmostEqual(measure.spread_pct([0.5, 0.55, 0.45]), 10.0)
        self.assertAlmostEqual(measure.spread_pct([0.45, 0.5, 0.55]), 10.0)
        self.assertAlmostEqual(measure.spread_pct([0.5, 0.5, 0.56, 0.5]), 100 * 0.045 / 0.515)

    def test_spread_of_nothing_fails(self):
        with self.assertRaises(ValueError):
            measure.spread_pct([])


class SuccessiveApproximation(unittest.TestCase):
    def test_every_target(self):
        for target in range(32):
            self.assertEqual(measure.sar_code(lambda code: code > target), target)

    def test_trials_in_order(self):
        trials = []
        measure.sar_code(lambda code: trials.append(code) or code > 19)
        self.assertEqual(trials, [16, 24, 20, 18, 19])

    def test_sense_matters(self):
        # a comparator of the wrong sense drives the search to the other end
        self.assertEqual(measure.sar_code(lambda code: code < 19), 0)


class SolvedPoints(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".log", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_converged_log_passes(self):
        measure.check_solved(self.write("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nout = 1\n"))

    def test_transient_op_fails(self):
        with self.assertRaises(ValueError):
            measure.check_solved(self.write("Warning: source stepping failed\nNote: Transient op started\nout = 1\n"))

    def test_missing_and_empty_logs_fail(self):
        with self.assertRaises(ValueError):
            measure.check_solved("/nonexistent/run.log")
        with self.assertRaises(ValueError):
            measure.check_solved(self.write("\n"))


class DividerCodes(unittest.TestCase):
    def test_nominal_code_sits_just_below_unity(self):
        self.assertAlmostEqual(measure.calibration_ratio(16), 29 / 27 * 404 / 435)
        self.assertLess(measure.calibration_ratio(16), 1)
        self.assertGreater(measure.calibration_ratio(17), 1)

    def test_span_ends(self):
        self.assertEqual(measure.expected_code(0.93), 2)
        self.assertEqual(measure.expected_code(1.07), 30)
        self.assertEqual(measure.expected_code(1.0), 16)
        self.assertEqual(measure.expected_code(0.5), 0)
        self.assertEqual(measure.expected_code(2.0), 31)

    def test_each_code_between_its_steps(self):
        for code in range(31):
            middle = (measure.calibration_ratio(code) + measure.calibration_ratio(code + 1)) / 2
            self.assertEqual(measure.expected_code(middle), code)

    def test_bad_reference_fails(self):
        for value in (0, -1, float("nan")):
            with self.assertRaises(ValueError):
                measure.expected_code(value)
        with self.assertRaises(ValueError):
            measure.calibration_ratio(32)

    def test_code_miss_in_either_order(self):
        self.assertEqual(measure.code_miss(7, 6), 1)
        self.assertEqual(measure.code_miss(6, 7), 1)
        self.assertEqual(measure.code_miss(24.0, 24), 0)
        self.assertEqual(measure.code_miss(8, 24), 16)

    def test_code_miss_refuses_what_is_no_code(self):
        for found in (6.4, 32, -1, float("nan")):
            with self.assertRaises(ValueError):
                measure.code_miss(found, 6)


if __name__ == "__main__":
    unittest.main()
