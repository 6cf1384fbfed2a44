import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))

import plots

CASES = os.path.join(HERE, "cases", "plots")


def case(name):
    return os.path.join(CASES, name)


class ModelSteps(unittest.TestCase):
    def test_known_steps_in_code_order(self):
        steps = plots.read_model_steps(case("model.json"))
        self.assertEqual(len(steps["low"]), 31)
        self.assertEqual(steps["low"][0], 0.49)
        self.assertEqual(steps["low"][30], 0.52)
        self.assertEqual(steps["high"][0], 0.52)
        self.assertEqual(steps["high"][30], 0.49)

    def test_missing_file_names_it(self):
        with self.assertRaisesRegex(plots.PlotError, "none.json"):
            plots.read_model_steps(case("none.json"))

    def test_wrong_count_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "30 steps"):
            plots.read_model_steps(case("model_short.json"))

    def test_missing_range_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "high.step_per_code"):
            plots.read_model_steps(case("model_no_high.json"))

    def test_text_in_place_of_a_number_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "finite number"):
            plots.read_model_steps(case("model_text.json"))

    def test_cut_file_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "not JSON"):
            plots.read_model_steps(case("model_cut.json"))

    def test_model_file_found_in_the_run_folder(self):
        out = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, out)
        with self.assertRaisesRegex(plots.PlotError, "model.json"):
            plots.model_file(out)
        folder = os.path.join(out, "model", "spec", "model", "tt")
        os.makedirs(folder)
        shutil.copy(case("model.json"), folder)
        self.assertEqual(plots.model_file(out), os.path.join(folder, "model.json"))


class Trace(unittest.TestCase):
    def test_known_trace(self):
        points = plots.read_trace(case("trace.txt"))
        self.assertEqual(len(points), 13)
        self.assertEqual(points[0], (0.0, 0, 0))
        self.assertEqual(points[1], (32e-6, 0, 16))
        self.assertEqual(points[6], (112e-6, 0, 13))
        self.assertEqual(points[7], (144e-6, 1, 16))
        self.assertEqual(points[-1], (224e-6, 1, 14))

    def test_missing_file_names_it(self):
        with self.assertRaisesRegex(plots.PlotError, "trace_none.txt"):
            plots.read_trace(case("trace_none.txt"))

    def test_one_range_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "high range"):
            plots.read_trace(case("trace_one_range.txt"))

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "trace_garbled.txt:6"):
            plots.read_trace(case("trace_garbled.txt"))

    def test_code_out_of_range_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "code 0 to 31"):
            plots.read_trace(case("trace_code_out.txt"))

    def test_time_going_back_fails(self):
        with self.assertRaisesRegex(plots.PlotError, "time goes back"):
            plots.read_trace(case("trace_backwards.txt"))


class Deviation(unittest.TestCase):
    def test_straight_line_has_none(self):
        current_in = [50e-9 * 1.5 ** index for index in range(12)]
        deviation = plots.deviation_pct(current_in, [1.02 * value + 1e-10 for value in current_in])
        self.assertLess(max(abs(value) for value in deviation), 1e-9)

    def test_one_point_above_the_line(self):
        current_in = [1e-6 * index for index in range(1, 11)]
        current_out = [2 * value for value in current_in]
        current_out[4] *= 1.01
        deviation = plots.deviation_pct(current_in, current_out)
        self.assertEqual(max(range(10), key=lambda index: abs(deviation[index])), 4)
        self.assertGreater(deviation[4], 0.8)
        self.assertLess(deviation[4], 1.01)
        self.assertTrue(all(value < 0 for index, value in enumerate(deviation) if index != 4))


class Unwrap(unittest.TestCase):
    def test_phase_passes_minus_180_without_a_jump(self):
        phases = plots.unwrapped_phase([complex(1, -0.1), complex(0, -1), complex(-1, -0.1), complex(-1, 0.1)])
        self.assertAlmostEqual(phases[1], -90)
        self.assertLess(phases[3], -180)
        self.assertGreater(phases[3], -190)


class TrimRange(unittest.TestCase):
    def run_folder(self, runs):
        out = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, out)
        for name in runs:
            folder = os.path.join(out, "spec", "trim", name)
            os.makedirs(folder)
            shutil.copy(case("trim_points.txt"), folder)
        return out

    def garbled(self, old, new, count=1):
        out = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, out)
        path = os.path.join(out, "trim_points.txt")
        with open(case("trim_points.txt")) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new, count))
        return path

    def test_known_points_at_the_run_temperature(self):
        points = plots.read_trim_points(case("trim_points.txt"))
        self.assertEqual(points["low"][0], 13)
        self.assertEqual(points["high"][0], 14)
        self.assertEqual(points["low"][1], [(5e-08, 1.3006), (2e-07, 1.002), (1e-06, 0.309), (2e-06, -0.0505)])
        self.assertEqual(points["high"][1][-1], (1e-04, -0.2075))
        self.assertEqual(len(points["high"][1]), 4)

    def test_runs_of_each_corner_at_one_vout(self):
        out = self.run_folder(["tt_vout_1.3_sample_1", "tt_vout_1.3_sample_2", "tt_vout_1.7_sample_1",
                               "ss_cold_vout_1.3_sample_1", "ff_hot_vout_1.3_sample_1"])
        inputs = plots.trim_range_inputs(out)
        self.assertEqual(sorted(inputs), ["ss_cold", "tt"])
        self.assertEqual(inputs["tt"][0], "1.3")
        self.assertEqual(len(inputs["tt"][1]), 2)
        self.assertEqual(len(inputs["ss_cold"][1]), 1)
        with self.assertRaisesRegex(plots.PlotError, "ss_cold run at vout 1.7"):
            plots.trim_range_inputs(out, "1.7")

    def test_a_missing_corner_fails(self):
        out = self.run_folder(["tt_vout_1.3_sample_1"])
        with self.assertRaisesRegex(plots.PlotError, "ss_cold"):
            plots.trim_range_inputs(out)

    def test_a_run_without_its_points_fails(self):
        out = self.run_folder(["tt_vout_1.3_sample_1", "ss_cold_vout_1.3_sample_1"])
        os.makedirs(os.path.join(out, "spec", "trim", "ss_cold_vout_1.3_sample_2"))
        with self.assertRaisesRegex(plots.PlotError, "ss_cold_vout_1.3_sample_2/trim_points.txt"):
            plots.trim_range_inputs(out)

    def test_no_run_folder_names_the_points_file(self):
        with self.assertRaisesRegex(plots.PlotError, "trim_points.txt"):
            plots.trim_range_inputs(tempfile.gettempdir() + "/wacrssi_none")

    def test_a_stray_folder_fails(self):
        out = self.run_folder(["tt_vout_1.3_sample_1", "ss_cold_vout_1.3_sample_1", "notes"])
        with self.assertRaisesRegex(plots.PlotError, "notes"):
            plots.trim_range_inputs(out)

    def test_garbled_points_fail(self):
        cases = {
            ("trim low 27 13 2e-07 2.02004e-07 1.00200", "trim low 27 13 2e-07 2.02004e-07 nan"): "trim_points.txt:3",
            ("trim low 27 13 2e-07 2.02004e-07 1.00200", "trim low 27 13 2e-07 2.02004e-07"): "trim_points.txt:3",
            ("trim high 27 14 1e-05", "trim high 27 14 1e-05x"): "trim_points.txt:7",
            ("trim high 27 14 1e-05", "trim high 27 15 1e-05"): "changes its code",
            ("trim low 27 13 2e-07", "trim low 27 13 2e-06"): "do not rise",
            ("case range", "case ranges"): "columns",
        }
        for (old, new), message in cases.items():
            with self.assertRaisesRegex(plots.PlotError, message, msg=new):
                plots.read_trim_points(self.garbled(old, new))

    def test_a_range_without_points_fails(self):
        path = self.garbled("trim high", "drift high", -1)
        with self.assertRaisesRegex(plots.PlotError, "high range"):
            plots.read_trim_points(path)


class MissingInputs(unittest.TestCase):
    def test_plots_fail_naming_each_missing_file(self):
        out = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, out)
        errors = tempfile.TemporaryFile("w+")
        self.addCleanup(errors.close)
        saved = sys.stderr
        sys.stderr = errors
        try:
            status = plots.main(["--reuse", "--out", out, "--doc", out, "--trace", os.path.join(out, "trace.txt"), "--trim", out])
        finally:
            sys.stderr = saved
        errors.seek(0)
        text = errors.read()
        self.assertEqual(status, 1)
        self.assertEqual(os.listdir(out), [])
        for name in ("input_dc_low.txt", "settle_low.txt", "loop_low_50n.txt", "model.json", "trace.txt", "trim_points.txt"):
            self.assertIn(name, text)


if __name__ == "__main__":
    unittest.main()
