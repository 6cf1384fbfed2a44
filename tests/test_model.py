import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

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


class StepsAndDnl(unittest.TestCase):
    def test_binary_weights_give_even_steps(self):
        steps = model.steps_per_code([1, 2, 4, 8, 16])
        self.assertEqual(len(steps), 31)
        self.assertTrue(all(abs(step - 1) < 1e-12 for step in steps))
        self.assertEqual(model.trim_dnl({"low": [1, 2, 4, 8, 16]})[0], 0)

    def test_wrong_count_fails(self):
        with self.assertRaises(ValueError):
            model.steps_per_code([1, 2, 4, 8])

    def test_short_group(self):
        dnl, name, code = model.trim_dnl({"low": [1, 2, 4, 8, 16], "high": [2, 4, 8, 16, 31]})
        self.assertAlmostEqual(dnl, 1 - 31 / 61, places=12)
        self.assertEqual((name, code), ("high", 15))

    def test_doubled_bit(self):
        dnl, name, code = model.trim_dnl({"low": [1, 2, 4, 16, 16]})
        self.assertAlmostEqual(dnl, 7 * 31 / 39 + 1, places=12)
        self.assertEqual(code, 15)

    def test_swapped_sign_of_a_bit(self):
        dnl, _, code = model.trim_dnl({"low": [1, 2, -4, 8, 16]})
        self.assertAlmostEqual(dnl, 9 * 31 / 23 - 1, places=12)
        self.assertEqual(code, 7)

    def test_worst_range_in_both_orders(self):
        short, long = [2, 4, 8, 16, 31], [1, 2, 4, 8, 17]
        for ranges in ({"low": short, "high": long}, {"high": long, "low": short}):
            dnl, name, code = model.trim_dnl(ranges)
            self.assertAlmostEqual(dnl, 2 * 31 / 32 - 1, places=12)
            self.assertEqual((name, code), ("high", 15))
        for ranges in ({"low": long, "high": short}, {"high": short, "low": long}):
            self.assertEqual(model.trim_dnl(ranges)[1], "low")

    def test_falling_trim_fails(self):
        with self.assertRaises(ValueError):
            model.trim_dnl({"low": [-1, -2, -4, -8, -16]})
        with self.assertRaises(ValueError):
            model.trim_dnl({})


class ReadModelOutput(unittest.TestCase):
    def test_settled_value(self):
        text = "VCD info\nearly = 1.001450000000e-06\nsettled = 1.001450000000e-06\nmodel_tb.sv:20: $finish called\n"
        self.assertEqual(model.read_model_output(text), 1.00145e-06)

    def test_missing_value_fails(self):
        with self.assertRaises(ValueError):
            model.read_model_output("early = 1.0e-06\n")

    def test_garbled_value_fails(self):
        for value in ("1.0e-0x6", "nan", "inf"):
            with self.assertRaises(ValueError):
                model.read_model_output(f"early = 1.0e-06\nsettled = {value}\n")

    def test_unsettled_fails(self):
        with self.assertRaises(ValueError):
            model.read_model_output("early = 0.99e-06\nsettled = 1.0e-06\n")

    def test_repeated_value_fails(self):
        with self.assertRaises(ValueError):
            model.read_model_output("early = 1.0e-06\nsettled = 1.0e-06\nsettled = 1.0e-06\n")


KNOWN = {
    "low": {"gain": 1.01, "weights": [2 / 405, 4 / 405, 8 / 405, 16 / 405, 31 / 405], "half": 1 / 405,
            "offset": 2e-10, "tau": 0.6e-6},
    "high": {"gain": 0.0199, "weights": [2.1 / 405, 4.1 / 405, 8.1 / 405, 16.1 / 405, 32.1 / 405], "half": 1.1 / 405,
             "offset": 3e-11, "tau": 80e-9},
}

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
    $display("early = %.12e", iout);
    #400;
    $display("settled = %.12e", iout);
    $finish;
  end
endmodule
"""


class ModelInIcarus(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def test_compared_point(self):
        output = model.run_model(self.folder, KNOWN, "known")
        self.assertAlmostEqual(output / (1.01 * 1e-6 + 2e-10), 1, places=9)

    def test_code_and_calibration(self):
        with open(os.path.join(self.folder, "model_parameters.svh"), "w") as handle:
            handle.write(model.verilog_parameters(KNOWN, "known"))
        bench = os.path.join(self.folder, "equation_tb.sv")
        with open(bench, "w") as handle:
            handle.write(EQUATION_BENCH)
        compiled = os.path.join(self.folder, "equation_tb.vvp")
        subprocess.run(["iverilog", "-g2012", "-I", self.folder, "-o", compiled, model.MODEL, bench], check=True, timeout=60)
        done = subprocess.run(["vvp", "-n", compiled], stdout=subprocess.PIPE, text=True, check=True, timeout=60)
        weights = KNOWN["high"]["weights"]
        relative = 1 + weights[0] + weights[1] + weights[3] - weights[4] - KNOWN["high"]["half"]
        expected = 0.0199 * relative * 40e-6 + 3e-11
        self.assertAlmostEqual(model.read_model_output(done.stdout) / expected, 1, places=9)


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
        fitted, compared = model.fit(self.folder, log)
        self.assertEqual(compared, 1.0014e-06)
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
