import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import model

LSB = model.NOMINAL_STEP


def divider_outputs(group_fingers=(2, 4, 8, 16, 32), current=1e-6):
    """Run-mode outputs of an ideal divider at the codes the bench solves: 372 fixed fingers,
    the half element and the groups on steer, each group's twin on vdd."""
    total = 372 + 1 + sum(group_fingers)
    outputs = {}
    for code in model.CODES:
        steer = 373 + sum(fingers for bit, fingers in enumerate(group_fingers) if code >> bit & 1)
        outputs[code] = current * steer / total
    return outputs


def step_record(start, final, tau, t_step, stop, points=6000):
    times = [stop * index / points for index in range(points + 1)]
    values = [start if time < t_step else final + (start - final) * math.exp(-(time - t_step) / tau) for time in times]
    return times, values


class SweepGain(unittest.TestCase):
    currents = [50e-9 + 150e-9 * index for index in range(14)] + [1e-6]

    def test_gain_through_the_offset(self):
        outputs = [1.02 * current + 3e-10 for current in self.currents]
        self.assertAlmostEqual(model.sweep_gain(self.currents, outputs, 3e-10), 1.02, places=12)

    def test_offset_is_taken_out(self):
        outputs = [1.02 * current + 3e-9 for current in self.currents]
        self.assertAlmostEqual(model.sweep_gain(self.currents, outputs, 3e-9), 1.02, places=12)
        self.assertGreater(model.sweep_gain(self.currents, outputs, 0.0), 1.021)

    def test_relative_residuals(self):
        # outputs 1 % high at 50 nA alone: in percent of reading that point counts as much as the others
        outputs = [current * (1.01 if current < 0.1e-6 else 1.0) for current in self.currents]
        self.assertAlmostEqual(model.sweep_gain(self.currents, outputs, 0.0), (13 + 1 / 1.01) / (13 + 1 / 1.01 ** 2), places=12)

    def test_compared_point_left_out(self):
        outputs = [1.02 * current if current != 1e-6 else 1.2e-6 for current in self.currents]
        self.assertAlmostEqual(model.sweep_gain(self.currents, outputs, 0.0), 1.02, places=12)

    def test_high_range_ratio(self):
        currents = [2e-6 + 7e-6 * index for index in range(15)]
        self.assertAlmostEqual(model.sweep_gain(currents, [current / 50 for current in currents], 0.0), 0.02, places=14)

    def test_falling_output_fails(self):
        with self.assertRaises(ValueError):
            model.sweep_gain(self.currents, [-current for current in self.currents], 0.0)

    def test_too_few_points_fail(self):
        with self.assertRaises(ValueError):
            model.sweep_gain([0.99e-6, 1e-6, 1.01e-6, 2e-6], [0.99e-6, 1e-6, 1.01e-6, 2e-6], 0.0)
        with self.assertRaises(ValueError):
            model.sweep_gain(self.currents, self.currents[:-1], 0.0)


class BitWeights(unittest.TestCase):
    def test_nominal_divider(self):
        weights = model.bit_weights(divider_outputs())
        for bit, weight in enumerate(weights):
            self.assertAlmostEqual(weight / LSB, 2 ** bit, places=9)

    def test_short_group_is_a_smaller_weight(self):
        weights = model.bit_weights(divider_outputs((2, 4, 8, 16, 31)))
        self.assertAlmostEqual(weights[4], 31 / 404, places=12)
        self.assertAlmostEqual(weights[0], 2 / 404, places=12)
        self.assertAlmostEqual(weights[4] / LSB, 15.54, places=2)

    def test_double_group(self):
        weights = model.bit_weights(divider_outputs((2, 4, 16, 16, 32)))
        self.assertAlmostEqual(weights[2] / weights[0], 8, places=9)

    def test_missing_code_fails(self):
        outputs = divider_outputs()
        del outputs[18]
        with self.assertRaises(ValueError):
            model.bit_weights(outputs)

    def test_no_output_fails(self):
        outputs = divider_outputs()
        outputs[16] = 0.0
        with self.assertRaises(ValueError):
            model.bit_weights(outputs)


class HalfWeight(unittest.TestCase):
    def test_half_element(self):
        self.assertAlmostEqual(model.half_weight(405e-9, 404e-9), 1 / 405, places=12)
        self.assertAlmostEqual(model.half_weight(405e-9, 404e-9) / LSB, 0.5, places=9)

    def test_swapped_outputs_change_sign(self):
        self.assertAlmostEqual(model.half_weight(404e-9, 405e-9), -1 / 404, places=12)

    def test_no_output_fails(self):
        with self.assertRaises(ValueError):
            model.half_weight(405e-9, 0.0)


class FirstOrderTau(unittest.TestCase):
    def test_rising_step(self):
        times, values = step_record(100e-9, 1e-6, 0.6e-6, 2e-6, 17e-6)
        self.assertAlmostEqual(model.first_order_tau(times, values, 2e-6) / 0.6e-6, 1, delta=0.005)

    def test_falling_step(self):
        times, values = step_record(1e-6, 100e-9, 0.6e-6, 2e-6, 17e-6)
        self.assertAlmostEqual(model.first_order_tau(times, values, 2e-6) / 0.6e-6, 1, delta=0.005)

    def test_double_time_constant(self):
        times, values = step_record(10e-6, 100e-6, 150e-9, 1e-6, 4e-6)
        self.assertAlmostEqual(model.first_order_tau(times, values, 1e-6) / 150e-9, 1, delta=0.005)

    def test_step_inside_the_band_fails(self):
        times, values = step_record(1e-6, 1.005e-6, 0.6e-6, 2e-6, 17e-6)
        with self.assertRaises(ValueError):
            model.first_order_tau(times, values, 2e-6)

    def test_unsettled_record_fails(self):
        times, values = step_record(100e-9, 1e-6, 5e-6, 2e-6, 17e-6)
        with self.assertRaises(ValueError):
            model.first_order_tau(times, values, 2e-6)


def code_outputs(weights):
    """Outputs at codes 0 to 31 of a trim whose bits add the given weights."""
    return [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(32)]


class StepsAndDnl(unittest.TestCase):
    def test_binary_weights_give_even_steps(self):
        steps = model.steps_per_code([1, 2, 4, 8, 16])
        self.assertEqual(len(steps), 31)
        self.assertTrue(all(abs(step - 1) < 1e-12 for step in steps))
        self.assertEqual(model.trim_dnl({"low": code_outputs([1, 2, 4, 8, 16])})[0], 0)

    def test_wrong_count_fails(self):
        with self.assertRaises(ValueError):
            model.steps_per_code([1, 2, 4, 8])
        with self.assertRaises(ValueError):
            model.trim_dnl({"low": code_outputs([1, 2, 4, 8, 16])[:-1]})

    def test_short_group(self):
        dnl, name, code = model.trim_dnl({"low": code_outputs([1, 2, 4, 8, 16]), "high": code_outputs([2, 4, 8, 16, 31])})
        self.assertAlmostEqual(dnl, 1 - 31 / 61, places=12)
        self.assertEqual((name, code), ("high", 15))

    def test_offset_and_scale_do_not_count(self):
        outputs = [5e-7 * (1 + 0.01 * output) + 2e-10 for output in code_outputs([2, 4, 8, 16, 31])]
        self.assertAlmostEqual(model.trim_dnl({"high": outputs})[0], 1 - 31 / 61, places=9)

    def test_doubled_bit(self):
        dnl, name, code = model.trim_dnl({"low": code_outputs([1, 2, 4, 16, 16])})
        self.assertAlmostEqual(dnl, 7 * 31 / 39 + 1, places=12)
        self.assertEqual(code, 15)

    def test_swapped_sign_of_a_bit(self):
        dnl, _, code = model.trim_dnl({"low": code_outputs([1, 2, -4, 8, 16])})
        self.assertAlmostEqual(dnl, 9 * 31 / 23 - 1, places=12)
        self.assertEqual(code, 7)

    def test_weight_on_the_wrong_bit(self):
        dnl, _, code = model.trim_dnl({"low": code_outputs([2, 1, 4, 8, 16])})
        self.assertAlmostEqual(dnl, 2, places=12)
        self.assertEqual(code, 1)

    def test_worst_range_in_both_orders(self):
        short, long = code_outputs([2, 4, 8, 16, 31]), code_outputs([1, 2, 4, 8, 17])
        for ranges in ({"low": short, "high": long}, {"high": long, "low": short}):
            dnl, name, code = model.trim_dnl(ranges)
            self.assertAlmostEqual(dnl, 2 * 31 / 32 - 1, places=12)
            self.assertEqual((name, code), ("high", 15))
        for ranges in ({"low": long, "high": short}, {"high": short, "low": long}):
            self.assertEqual(model.trim_dnl(ranges)[1], "low")

    def test_falling_trim_fails(self):
        with self.assertRaises(ValueError):
            model.trim_dnl({"low": code_outputs([-1, -2, -4, -8, -16])})
        with self.assertRaises(ValueError):
            model.trim_dnl({})


class ReadModelOutputs(unittest.TestCase):
    def test_settled_values(self):
        text = ("VCD info\nearly compared = 1.001450000000e-06\nearly zero_low = 1.5e-10\n"
                "settled compared = 1.001450000000e-06\nsettled zero_low = 1.5e-10\nmodel_tb.sv:20: $finish called\n")
        self.assertEqual(model.read_model_outputs(text, ["compared", "zero_low"]), {"compared": 1.00145e-06, "zero_low": 1.5e-10})

    def test_missing_value_fails(self):
        with self.assertRaises(ValueError):
            model.read_model_outputs("early compared = 1.0e-06\n", ["compared"])
        with self.assertRaises(ValueError):
            model.read_model_outputs("early compared = 1.0e-06\nsettled compared = 1.0e-06\n", ["compared", "cal_low"])

    def test_garbled_value_fails(self):
        for value in ("1.0e-0x6", "nan", "inf", ""):
            with self.assertRaises(ValueError):
                model.read_model_outputs(f"early compared = 1.0e-06\nsettled compared = {value}\n", ["compared"])

    def test_unsettled_fails(self):
        with self.assertRaises(ValueError):
            model.read_model_outputs("early compared = 0.99e-06\nsettled compared = 1.0e-06\n", ["compared"])

    def test_repeated_value_fails(self):
        text = "early compared = 1.0e-06\nsettled compared = 1.0e-06\nsettled compared = 1.0e-06\n"
        with self.assertRaises(ValueError):
            model.read_model_outputs(text, ["compared"])

    def test_name_is_whole(self):
        text = "early run_low_1 = 1.0e-06\nsettled run_low_1 = 1.0e-06\n"
        with self.assertRaises(ValueError):
            model.read_model_outputs(text.replace("run_low_1 ", "run_low_16 "), ["run_low_1"])
        self.assertEqual(model.read_model_outputs(text, ["run_low_1"]), {"run_low_1": 1e-06})


class ReadRecord(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.path = os.path.join(self.folder, "model_record_low.txt")

    def write(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

    def test_columns(self):
        self.write(" time iout\n 0.0 1.0e-07\n 5.0e-09 1.1e-07\n")
        self.assertEqual(model.read_record(self.path), ([0.0, 5e-09], [1e-07, 1.1e-07]))

    def test_garbled_record_fails(self):
        for text in (" time iout\n 0.0 nan\n", " time iout\n 0.0 1.0e-07\n 5.0e-09\n", " time vout\n 0.0 1.0e-07\n",
                     " time iout\n", ""):
            self.write(text)
            with self.assertRaises(ValueError):
                model.read_record(self.path)

    def test_missing_record_fails(self):
        with self.assertRaises(ValueError):
            model.read_record(self.path)


class WorstError(unittest.TestCase):
    transistors = {"run_low_16": 500e-9, "run_low_0": 461e-9, "cal_high": 498e-9, "zero_low": 1.9e-10, "zero_high": 4e-12}

    def test_relative_known_answer(self):
        outputs = {"run_low_16": 500.5e-9, "run_low_0": 461e-9, "cal_high": 498e-9}
        error, name = model.worst_relative_error(outputs, self.transistors, ["run_low_16", "run_low_0", "cal_high"])
        self.assertAlmostEqual(error, 0.1, places=9)
        self.assertEqual(name, "run_low_16")

    def test_relative_low_counts_as_high(self):
        outputs = {"run_low_16": 499.5e-9, "cal_high": 498e-9}
        self.assertAlmostEqual(model.worst_relative_error(outputs, self.transistors, ["run_low_16", "cal_high"])[0], 0.1, places=9)

    def test_relative_worst_in_both_orders(self):
        outputs = {"run_low_16": 500.5e-9, "run_low_0": 461e-9, "cal_high": 496.755e-9}
        for names in (["run_low_16", "run_low_0", "cal_high"], ["cal_high", "run_low_0", "run_low_16"]):
            error, name = model.worst_relative_error(outputs, self.transistors, names)
            self.assertAlmostEqual(error, 0.25, places=9)
            self.assertEqual(name, "cal_high")
        outputs["run_low_16"] = 502e-9
        for names in (["run_low_16", "cal_high"], ["cal_high", "run_low_16"]):
            self.assertEqual(model.worst_relative_error(outputs, self.transistors, names)[1], "run_low_16")

    def test_relative_fails(self):
        outputs = {"run_low_16": 500e-9, "zero_low": 1.9e-10}
        with self.assertRaises(ValueError):
            model.worst_relative_error(outputs, self.transistors, ["run_low_16", "run_low_0"])
        with self.assertRaises(ValueError):
            model.worst_relative_error(outputs, {"run_low_16": 0.0}, ["run_low_16"])
        with self.assertRaises(ValueError):
            model.worst_relative_error(outputs, self.transistors, [])

    def test_absolute_known_answer_in_both_orders(self):
        outputs = {"zero_low": 1.9e-10 - 2e-12, "zero_high": 4e-12 + 1e-12}
        for names in (["zero_low", "zero_high"], ["zero_high", "zero_low"]):
            error, name = model.worst_absolute_error(outputs, self.transistors, names)
            self.assertAlmostEqual(error, 2e-12, delta=1e-20)
            self.assertEqual(name, "zero_low")
        outputs["zero_high"] = 7e-12
        for names in (["zero_low", "zero_high"], ["zero_high", "zero_low"]):
            self.assertEqual(model.worst_absolute_error(outputs, self.transistors, names)[1], "zero_high")

    def test_absolute_fails(self):
        with self.assertRaises(ValueError):
            model.worst_absolute_error({"zero_low": 1.9e-10}, self.transistors, ["zero_low", "zero_high"])
        with self.assertRaises(ValueError):
            model.worst_absolute_error({}, self.transistors, [])


def step_records(tau_low, tau_high, high_stop=4e-6):
    return {"low": step_record(100e-9, 1e-6, tau_low, 2e-6, 17e-6),
            "high": step_record(10e-6, 100e-6, tau_high, 1e-6, high_stop)}


class SettlingError(unittest.TestCase):
    def test_known_answer(self):
        error, name, model_time, transistor_time = model.settling_error(step_records(0.66e-6, 80e-9), step_records(0.6e-6, 80e-9))
        self.assertEqual(name, "low")
        self.assertAlmostEqual(error, 10, delta=0.2)
        self.assertAlmostEqual(transistor_time / (0.6e-6 * math.log(90)), 1, delta=0.005)

    def test_faster_counts_as_slower(self):
        error, name, _, _ = model.settling_error(step_records(0.6e-6, 72e-9), step_records(0.6e-6, 80e-9))
        self.assertEqual(name, "high")
        self.assertAlmostEqual(error, 10, delta=0.3)

    def test_worst_range_in_both_orders(self):
        transistors = step_records(0.6e-6, 80e-9)
        for records in (step_records(0.63e-6, 96e-9), dict(reversed(list(step_records(0.63e-6, 96e-9).items())))):
            error, name, _, _ = model.settling_error(records, transistors)
            self.assertEqual(name, "high")
            self.assertAlmostEqual(error, 20, delta=0.5)
        self.assertEqual(model.settling_error(step_records(0.72e-6, 84e-9), transistors)[1], "low")

    def test_swapped_poles(self):
        error, name, _, _ = model.settling_error(step_records(80e-9, 0.6e-6, 10e-6), step_records(0.6e-6, 80e-9))
        self.assertEqual(name, "high")
        self.assertAlmostEqual(error, 650, delta=10)

    def test_missing_or_unsettled_record_fails(self):
        transistors = step_records(0.6e-6, 80e-9)
        with self.assertRaises(ValueError):
            model.settling_error({"low": transistors["low"]}, transistors)
        with self.assertRaises(ValueError):
            model.settling_error(step_records(0.6e-6, 3e-6), transistors)


KNOWN = {
    "low": {"gain": 1.01, "weights": [2 / 405, 4 / 405, 8 / 405, 16 / 405, 31 / 405], "half": 1 / 405,
            "offset": 2e-10, "tau": 0.6e-6},
    "high": {"gain": 0.0199, "weights": [2.1 / 405, 4.1 / 405, 8.1 / 405, 16.1 / 405, 32.1 / 405], "half": 1.1 / 405,
             "offset": 3e-11, "tau": 80e-9},
}

def known_output(range_fit, code, calibrating, current):
    relative = 1 + sum(((code >> bit & 1) - (16 >> bit & 1)) * weight for bit, weight in enumerate(range_fit["weights"]))
    return range_fit["gain"] * (relative - calibrating * range_fit["half"]) * current + range_fit["offset"]


# the model's gain at a code away from 16 in calibration, high range
EQUATION_BENCH = """`timescale 1ns / 1ps
`include "model_parameters.svh"
module equation_tb;
  real iin;
  real iout;
  logic range;
  logic [4:0] trim;
  logic cal;
  wacrssi_model #(`WACRSSI_MODEL_PARAMETERS) dut (.*);
  initial begin
    iin = 40e-6;
    range = 1'b1;
    trim = 5'b01011;
    cal = 1'b1;
    #5000;
    $display("early equation = %.12e", iout);
    #400;
    $display("settled equation = %.12e", iout);
    $finish;
  end
endmodule
"""


class ModelInIcarus(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.outputs, cls.records = model.run_model(cls.folder, KNOWN, "known")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_every_held_case(self):
        cases = model.held_cases()
        self.assertEqual(len(cases), 69)
        self.assertEqual(set(self.outputs), {case[0] for case in cases})
        for name, range_name, code, calibrating, current in cases:
            expected = known_output(KNOWN[range_name], code, calibrating, current)
            self.assertAlmostEqual(self.outputs[name] / expected, 1, places=9, msg=name)
        self.assertAlmostEqual(self.outputs["compared"] / (1.01 * 1e-6 + 2e-10), 1, places=9)
        self.assertAlmostEqual(self.outputs["cal_low"] / (1.01 * 404 / 405 * 500e-9 + 2e-10), 1, places=9)
        self.assertEqual(self.outputs["zero_high"], 3e-11)

    def test_cases_cover_the_compared_points(self):
        names = {case[0] for case in model.held_cases()}
        self.assertTrue(set(model.POINTS) <= names and set(model.ZEROS) <= names)
        self.assertEqual(len(model.POINTS), 14)
        self.assertEqual(set(model.ZEROS), {"zero_low", "zero_high"})

    def test_step_records(self):
        for name, (start, final, at) in ((name, setting["step"]) for name, setting in model.RANGES.items()):
            times, values = self.records[name]
            before, after = (known_output(KNOWN[name], 16, 0, current) for current in (start, final))
            self.assertAlmostEqual(times[-1], model.RANGES[name]["model_record"][0], delta=1e-12)
            self.assertAlmostEqual(values[0] / before, 1, places=7)
            self.assertAlmostEqual(values[-1] / after, 1, places=9)
            expected = KNOWN[name]["tau"] * math.log((after - before) / (0.01 * after))
            self.assertAlmostEqual(model.settling_time(times, values, at) / expected, 1, delta=0.005, msg=name)

    def test_records_against_themselves(self):
        self.assertEqual(model.settling_error(self.records, self.records)[0], 0)

    def test_code_and_calibration(self):
        with open(os.path.join(self.folder, "model_parameters.svh"), "w") as handle:
            handle.write(model.verilog_parameters(KNOWN, "known"))
        bench = os.path.join(self.folder, "equation_tb.sv")
        with open(bench, "w") as handle:
            handle.write(EQUATION_BENCH)
        compiled = os.path.join(self.folder, "equation_tb.vvp")
        subprocess.run(["iverilog", "-g2012", "-I", self.folder, "-o", compiled, model.MODEL, bench], check=True, timeout=60)
        done = subprocess.run(["vvp", "-n", compiled], stdout=subprocess.PIPE, text=True, check=True, timeout=60)
        expected = known_output(KNOWN["high"], 0b01011, 1, 40e-6)
        self.assertAlmostEqual(model.read_model_outputs(done.stdout, ["equation"])["equation"] / expected, 1, places=9)

    def test_missing_model_fails(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        with mock.patch.object(model, "MODEL", os.path.join(folder, "absent.sv")):
            with self.assertRaises(RuntimeError):
                model.run_model(folder, KNOWN, "known")


class Compare(unittest.TestCase):
    def test_known_channel(self):
        transistors = {name: known_output(KNOWN[range_name], code, calibrating, current)
                       for name, range_name, code, calibrating, current in model.held_cases()}
        outputs = dict(transistors, compared=1.001 * transistors["compared"], cal_high=0.998 * transistors["cal_high"],
                       zero_low=transistors["zero_low"] + 5e-12)
        comparison = model.compare(outputs, step_records(0.62e-6, 80e-9), transistors, step_records(0.6e-6, 80e-9))
        self.assertAlmostEqual(comparison["gain"], 0.1, places=9)
        self.assertAlmostEqual(comparison["points"][0], 0.2, places=9)
        self.assertEqual(comparison["points"][1], "cal_high")
        self.assertAlmostEqual(comparison["zero"][0], 5e-12, delta=1e-20)
        self.assertEqual(comparison["settling"][1], "low")
        self.assertAlmostEqual(comparison["settling"][0], 100 * (0.62 / 0.6 - 1), delta=0.2)
        dnl, name, code = comparison["dnl"]
        self.assertAlmostEqual(dnl, 1 - 31 / 61, places=6)
        self.assertEqual((name, code), ("low", 15))

    def test_model_output_missing_fails(self):
        transistors = {name: known_output(KNOWN[range_name], code, calibrating, current)
                       for name, range_name, code, calibrating, current in model.held_cases()}
        outputs = dict(transistors)
        del outputs["run_low_31"]
        with self.assertRaises(ValueError):
            model.compare(outputs, step_records(0.6e-6, 80e-9), transistors, step_records(0.6e-6, 80e-9))


class Parameters(unittest.TestCase):
    def test_json_in_lsb(self):
        nominal = {"gain": 1.0, "weights": [LSB * 2 ** bit for bit in range(5)], "half": LSB / 2, "offset": 1e-10, "tau": 1e-6}
        table = model.parameters_json({"low": nominal, "high": dict(nominal, gain=0.02)}, "tt")
        self.assertEqual(table["corner"], "tt")
        self.assertEqual(set(table), {"corner", "lsb", "low", "high"})
        for name in ("low", "high"):
            for bit, weight in enumerate(table[name]["weights_lsb"]):
                self.assertAlmostEqual(weight, 2 ** bit, places=12)
            self.assertAlmostEqual(table[name]["half_lsb"], 0.5, places=12)
            self.assertEqual(len(table[name]["step_per_code"]), 31)
            self.assertAlmostEqual(table[name]["step_per_code"][15], 100 * 2 / 405, places=12)
        self.assertEqual(table["high"]["gain"], 0.02)

    def test_every_parameter_overridden(self):
        text = model.verilog_parameters(KNOWN, "known")
        with open(model.MODEL) as handle:
            source = handle.read()
        declared = {word for line in source.splitlines() if "parameter real" in line
                    for word in [line.split("parameter real")[1].split("=")[0].strip()]}
        given = {item.split("(")[0].strip(" .\\\n") for item in text.split("\\\n")[1:]}
        self.assertEqual(declared - {"TIME_STEP"}, given)


def fit_folder(folder, outputs_low, outputs_high, cal=(404 / 405, 404 / 405), drop=None):
    """Simulator files as the bench's decks write them, for a channel of known parameters."""
    lines = ["Circuit: * model fit", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for name, outputs, share in (("low", outputs_low, cal[0]), ("high", outputs_high, cal[1])):
        calibration = share * outputs[model.NOMINAL]
        lines += [f"run_{name}_{code} = {value:.10e}" for code, value in outputs.items()]
        lines += [f"zero_{name} = 1.5e-10", f"cal_{name} = {calibration:.10e}"]
    lines.append("compared = 1.0014e-06")
    lines = [line for line in lines if drop is None or not line.startswith(drop + " ")]
    log = os.path.join(folder, "model_fit.log")
    with open(log, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    for name, gain, currents in (("low", 1.01, [50e-9 + 150e-9 * index for index in range(14)]),
                                 ("high", 0.0201, [2e-6 + 7e-6 * index for index in range(15)])):
        with open(os.path.join(folder, f"model_sweep_{name}.txt"), "w") as handle:
            handle.write(" i-sweep iout\n" + "".join(f" {current:.8e} {gain * current + 1.5e-10:.8e}\n" for current in currents))
    for name, (start, final, tau, at, stop) in (("low", (100e-9, 1e-6, 0.6e-6, 2e-6, 17e-6)),
                                               ("high", (200e-9, 2e-6, 80e-9, 1e-6, 4e-6))):
        times, values = step_record(start, final, tau, at, stop)
        with open(os.path.join(folder, f"model_step_{name}.txt"), "w") as handle:
            handle.write(" time iout\n" + "".join(f" {time:.8e} {value:.8e}\n" for time, value in zip(times, values)))
    return log


class FitFromFiles(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_known_channel(self):
        log = fit_folder(self.folder, divider_outputs(), divider_outputs((2, 4, 8, 16, 31)), cal=(404 / 405, 406 / 405))
        fitted, values, records = model.fit(self.folder, log)
        self.assertEqual(values["compared"], 1.0014e-06)
        self.assertEqual(values["cal_high"], float(f"{406 / 405 * divider_outputs((2, 4, 8, 16, 31))[16]:.10e}"))
        self.assertEqual(set(records), {"low", "high"})
        self.assertEqual(len(records["high"][0]), 6001)
        self.assertAlmostEqual(fitted["low"]["gain"], 1.01, places=6)
        self.assertAlmostEqual(fitted["high"]["gain"], 0.0201, places=8)
        self.assertAlmostEqual(fitted["low"]["weights"][4] / LSB, 16, places=6)
        self.assertAlmostEqual(fitted["high"]["weights"][4], 31 / 404, places=9)
        self.assertAlmostEqual(fitted["low"]["half"], 1 / 405, places=9)
        self.assertAlmostEqual(fitted["high"]["half"], -1 / 405, places=9)
        self.assertEqual(fitted["low"]["offset"], 1.5e-10)
        self.assertAlmostEqual(fitted["low"]["tau"] / 0.6e-6, 1, delta=0.005)
        self.assertAlmostEqual(fitted["high"]["tau"] / 80e-9, 1, delta=0.005)

    def test_missing_point_fails(self):
        log = fit_folder(self.folder, divider_outputs(), divider_outputs(), drop="cal_high")
        with self.assertRaises(ValueError):
            model.fit(self.folder, log)

    def test_missing_sweep_fails(self):
        log = fit_folder(self.folder, divider_outputs(), divider_outputs())
        os.unlink(os.path.join(self.folder, "model_sweep_high.txt"))
        with self.assertRaises(ValueError):
            model.fit(self.folder, log)

    def test_garbled_record_fails(self):
        log = fit_folder(self.folder, divider_outputs(), divider_outputs())
        with open(os.path.join(self.folder, "model_step_low.txt"), "a") as handle:
            handle.write(" 1.8e-05 overflow\n")
        with self.assertRaises(ValueError):
            model.fit(self.folder, log)


if __name__ == "__main__":
    unittest.main()
