import math
import os
import stat
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure
import trim

HERE = os.path.dirname(os.path.abspath(__file__))
BENCH = os.path.join(HERE, "..", "benches", "trim.py")
CASE_LOG = os.path.join(HERE, "cases", "trim", "tt.log")

# stage2 follows the code, and the output current is 1 + code
KNOWN_CIRCUIT = """* search bookkeeping on a known circuit
vstage stage2 0 0
rstage stage2 0 1k
vadc x 0 0
iload x 0 0
"""


def apply_known(vector):
    return f"alter vstage dc = $&{vector}\nlet load_now = 1 + {vector}\nalter iload dc = $&load_now"


def known_transient(probe, level=1):
    return f"tran {level}u 10u\nlet last_index = length(time) - 1\nlet probe_now = {probe}[last_index]"


def run_search(threshold, label="known", transient=()):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "known.sp")
        with open(path, "w") as handle:
            handle.write(KNOWN_CIRCUIT)
            handle.write(".control\nop\n")
            handle.write(trim.search_block(label, "v(stage2)", threshold, apply_known, transient=transient, decide=known_transient))
            handle.write(trim.output_block(label, f"{label}_code", apply_known))
            handle.write(".endc\n.end\n")
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60)
    return trim.parse(done.stdout), done.stdout


class SearchOnKnownCircuit(unittest.TestCase):
    def test_codes_match_the_reference_search(self):
        for threshold in (0, 5, 12.5, 16, 30.5, 40):
            (found, outputs, trials), log = run_search(threshold)
            expected = measure.sar_code(lambda code: code > threshold)
            self.assertEqual(found.get("known"), expected, f"threshold {threshold}")
            self.assertEqual([trial for trial, _ in trials["known"]][0], 16)
            self.assertEqual(len(trials["known"]), 5)
            self.assertAlmostEqual(outputs["known"], 1 + expected, places=6)
            self.assertEqual(trim.failed_points(log), [])

    def test_trials_decided_by_a_transient_agree(self):
        for threshold in (5, 16, 30.5):
            (found, _, trials), log = run_search(threshold, transient={0: 1, 3: 2})
            self.assertEqual(found.get("known"), measure.sar_code(lambda code: code > threshold), f"threshold {threshold}")
            self.assertEqual(len(trials["known"]), 5)
            self.assertEqual(trim.failed_points(log), [])

    def test_transient_trial_needs_its_lines(self):
        with self.assertRaises(ValueError):
            trim.search_block("known", "v(stage2)", 1, apply_known, transient={1})

    def test_equal_counts_as_not_above(self):
        (found, _, _), _ = run_search(16)
        self.assertEqual(found["known"], 16)


class CodeOnPins(unittest.TestCase):
    def test_bits_of_a_code(self):
        deck = "* code on pins\n" + "".join(f"{name} p{index} 0 0\nr{index} p{index} 0 1k\n" for index, name in enumerate(trim.TRIM_SOURCES))
        control = ".control\nop\nsetplot const\nlet logic_level = 1.2\nlet code = 19\n" + trim.apply_code("code") + "\nop\n"
        control += "".join(f"echo pin {index} $&v(p{index})\n" for index in range(5)) + ".endc\n.end\n"
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pins.sp")
            with open(path, "w") as handle:
                handle.write(deck + control)
            log = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60).stdout
        levels = [float(line.split()[2]) for line in log.splitlines() if line.startswith("pin ")]
        # 19 is 10011, bit 4 first
        self.assertEqual(levels, [1.2, 0.0, 0.0, 1.2, 1.2])


class ParseLog(unittest.TestCase):
    def test_reads_echoes(self):
        log = "search low 16 3.2\nsearch low 8 0.1\nfound low 8\noutput low 9.95e-07\n"
        found, outputs, trials = trim.parse(log)
        self.assertEqual(found, {"low": 8})
        self.assertEqual(outputs, {"low": 9.95e-07})
        self.assertEqual(trials, {"low": [(16, 3.2), (8, 0.1)]})

    def test_garbled_lines_give_nothing(self):
        found, outputs, trials = trim.parse("found low eight\noutput low\nsearch low 16\n")
        self.assertEqual((found, outputs, trials), ({}, {}, {}))

    def test_failures_are_traced_to_their_trial(self):
        log = "point low start\nNote: Starting dynamic gmin stepping\npoint low 2\nNote: transient op started\nsearch low 20 3.3\n"
        self.assertEqual(trim.traced_failures(log), [(("low", 2), "Note: transient op started")])
        log = "point high start\nNote: transient op started\n"
        self.assertEqual(trim.traced_failures(log), [(("high", "start"), "Note: transient op started")])
        self.assertEqual(trim.traced_failures("Note: transient op started\n"), [(None, "Note: transient op started")])

    def test_retry_takes_failed_trials_only(self):
        self.assertEqual(trim.retried([(("low", 2), "x"), (("high", 0), "y")], {}), {("low", 2): 1, ("high", 0): 1})
        self.assertEqual(trim.retried([(("high", 4), "x")], {("low", 2): 1}), {("low", 2): 1, ("high", 4): 1})

    def test_a_failed_transient_is_retried_finer_once(self):
        self.assertEqual(trim.retried([(("low", 2), "x")], {("low", 2): 1}), {("low", 2): 2})
        with self.assertRaises(RuntimeError):
            trim.retried([(("low", 2), "x")], {("low", 2): 2})

    def test_failures_outside_trials_end_the_run(self):
        for failures in ([(("low", "start"), "x")], [(None, "x")]):
            with self.assertRaises(RuntimeError):
                trim.retried(failures, {})

    def test_range_entry_solves_one_point(self):
        low = trim.equalized_start("low", 0, 1e-6)
        self.assertEqual(low.count("op"), 1)
        self.assertFalse([line for line in low if line.startswith("alter ipd") or line.startswith("alter vrange")])
        high = trim.equalized_start("high", 1, 50e-6, (0, 1e-6), ["xdut.g", "in"])
        self.assertEqual([line for line in high if line.startswith("alter ipd")], ["alter ipd dc = 5e-05"])
        self.assertEqual(high.count("op"), 1)
        self.assertIn("alter vrange dc = $&range_level", high)
        # the point's values are kept and aimed at before equalize lets go
        self.assertLess(high.index("op"), high.index("set start_high_1 = $&start_value"))
        self.assertLess(high.index("alter vstart1 dc = $start_high_1"), high.index("alter @vequalize[pulse] = [ 0 $&logic_level 1 5n 5n 1u 1 ]"))

    def test_transient_levels(self):
        self.assertIn("tran 100n", trim.comparator_trial("v(x)"))
        self.assertIn("0 20n", trim.comparator_trial("v(x)", 2))
        with self.assertRaises(ValueError):
            trim.comparator_trial("v(x)", 3)

    def test_unsolved_points_are_caught(self):
        self.assertTrue(trim.failed_points("Note: transient op started\n"))
        self.assertTrue(trim.failed_points("doAnalyses: iteration limit reached\n"))
        self.assertFalse(trim.failed_points("Note: Starting dynamic gmin stepping\n"))


FLAT_TOP = """* top
.include leaf.inc
vsupply vdd 0 3.3
x1 vdd out cell w=2
rload out 0 1k
"""
FLAT_LEAF = """.subckt cell a y w=1
r1 a mid 1k
x2 mid y stage
.ends
.subckt stage p q
m1 q p inner inner nmos w=1u
+ l=1u
rinner inner 0 1k
.ends
"""


class Flattening(unittest.TestCase):
    def test_nodes_take_ngspice_names(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "top.sp"), "w") as handle:
                handle.write(FLAT_TOP)
            with open(os.path.join(folder, "leaf.inc"), "w") as handle:
                handle.write(FLAT_LEAF)
            paths = [os.path.join(folder, "top.sp")]
            self.assertEqual(trim.netlist_nodes(paths), ["out", "vdd", "x1.mid", "x1.x2.inner"])
            self.assertEqual(trim.driven_nodes(paths), {"vdd"})
            self.assertEqual(trim.start_nodes(paths), ["out", "x1.mid", "x1.x2.inner"])

    def test_a_missing_netlist_fails(self):
        with self.assertRaises(OSError):
            trim.netlist_nodes(["/nonexistent/cells.spice"])

    def test_moving_and_calibration_nodes(self):
        for node in ("trim3", "xdut.trim_h0", "xdut.xls_trim4.hb", "xdut.xcore.xtrim.gv2", "xdut.xcmp.stage2", "xdut.equalize_b", "cal"):
            self.assertTrue(trim.MOVING.search(node), node)
        for node in ("xdut.xcore.xmirror.gl", "xdut.vcn1", "xbiasref.innerout", "xdut.xcmp.pbias", "xdut.xcmp.q2", "in"):
            self.assertFalse(trim.MOVING.search(node), node)
        for node in ("xdut.cal_b", "xdut.xcmp.pbias", "xdut.xls_cal.h", "xdut.xcore.xtrim.ghv"):
            self.assertTrue(trim.CALIBRATION.search(node), node)
        self.assertFalse(trim.CALIBRATION.search("xdut.range_h"))

    def test_a_deck_needs_its_logic_level(self):
        with self.assertRaises(ValueError):
            trim.deck("h.spice", "c.spice", 3.3)


# the summing node leans from its trip point by the code's error, 0.1 V a code, and the
# comparator's output falls as it rises; the start node mid only rides along
LEAN_CIRCUIT = """* search from starts on a known circuit
vtrip trip 0 1.5
rsum xdut.sum trip 1meg
icode 0 xdut.sum 0
rmid xdut.sum mid 1k
rmidload mid 0 1g
bstage xdut.xcmp.stage2 0 v = 1.65 * (1 - tanh(50 * (v(xdut.sum) - 1.5)))
vadc x 0 0
vsweepindex sweepindex 0 0
"""


def apply_lean(target):
    return lambda vector: f"let lean_current = ({target} - {vector}) * 1e-7\nalter icode dc = $&lean_current"


def run_lean_search(target):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "lean.sp")
        with open(path, "w") as handle:
            handle.write(LEAN_CIRCUIT + trim.start_elements(["mid"]) + "\n")
            handle.write(".control\nop\n" + "\n".join(trim.record_start(["mid"], "known") + trim.use_start(["mid"], "known")))
            handle.write("\nset sum_level = 1.5\n")
            handle.write(trim.search_block("known", trim.PROBE, 1.65, apply_lean(target), solve=lambda probe: trim.clamped_trial(probe, 3.3)))
            handle.write(".endc\n.end\n")
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60)
    return trim.parse(done.stdout), done.stdout


class SearchFromStarts(unittest.TestCase):
    def test_codes_match_the_reference_search(self):
        # the lean is read halfway to the low side, so trials just above the target lean the wrong
        # way; they must still give the released point's answer
        for target in (0.5, 7.5, 15.5, 16.5, 24.5, 31.5):
            (found, _, trials), log = run_lean_search(target)
            self.assertEqual(found.get("known"), measure.sar_code(lambda code: code > target), f"target {target}")
            self.assertEqual(len(trials["known"]), 5)
            for code, probe in trials["known"]:
                level = (1.5 / 1e6 + (target - code) * 1e-7) / (1 / 1e6 + 1 / (1e9 + 1e3))
                expected = 1.65 * (1 - math.tanh(50 * (level - 1.5)))
                self.assertAlmostEqual(probe, expected, delta=1e-4, msg=f"target {target} code {code}")
            self.assertEqual(trim.failed_points(log), [])

    def test_clamps_carry_nothing_once_released(self):
        lines = trim.start_elements(["mid"]).splitlines()
        self.assertIn(f"vstartctl startctl 0 {trim.RELEASED}", lines)
        self.assertTrue(any(line.startswith("bstart0 mid start0 ") and "v(startctl) < 0.5" in line for line in lines))


# the photocurrent reaches the output at the code's gain (0.98 + 0.001 code), a fiftieth of it in the
# high range, plus an offset, all scaled by a resistor whose tc1 makes the temperature visible
SWEEP_CIRCUIT = """* sweeps on a known circuit
vdd vdd 0 3.3
ipd vdd pdanode 1u
rpdshunt vdd pdanode 10g
vpd pdanode 0 0
vtrim4 t4 0 0
vtrim3 t3 0 0
vtrim2 t2 0 0
vtrim1 t1 0 0
vtrim0 t0 0 0
vrange r 0 0
itemp 0 tnode 1m
rtemp tnode 0 1k tc1=1e-3
vadc x 0 0
bout x 0 i = (i(vpd) * (0.98 + 0.001 * (16 * v(t4) + 8 * v(t3) + 4 * v(t2) + 2 * v(t1) + v(t0)) / 1.2)
+ * (1 - 0.98 * v(r) / 1.2) + {offset}) * v(tnode)
"""


def known_output(current, code, range_bit, temperature, offset):
    gain = (0.98 + 0.001 * code) * (1 / 50 if range_bit else 1)
    return (current * gain + offset) * (1 + 1e-3 * (temperature - 27))


def run_sweeps(codes, temperature, drift, offset=0.0):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "sweeps.sp")
        with open(path, "w") as handle:
            handle.write(SWEEP_CIRCUIT.format(offset=f"{offset:.6g}"))
            handle.write(trim.sweep_source() + "\n")
            handle.write(".control\nop\nsetplot const\nlet logic_level = 1.2\n")
            handle.write("".join(f"let {name}_code = {code}\n" for name, code in codes.items()))
            if temperature != 27:
                handle.write(f"option temp={temperature}\n")
            handle.write("\n".join(trim.sweep_lines(temperature, drift)) + "\n.endc\n.end\n")
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=60)
    return done.stdout


class SweepsOnKnownCircuit(unittest.TestCase):
    def test_each_point_at_its_code_range_and_temperature(self):
        codes = {"low": 12, "high": 21}
        log = run_sweeps(codes, 27, (-40, 85), offset=1e-9)
        self.assertEqual(trim.failed_points(log), [])
        sweeps = trim.parse_sweeps(log)
        for setting in (27, -40, 85):
            for name, range_bit, _, _ in trim.RANGES:
                outputs = trim.swept_outputs(sweeps, name, setting)
                for current, output in zip(trim.POINTS[name], outputs):
                    expected = known_output(current, codes[name], range_bit, setting, 1e-9)
                    self.assertAlmostEqual(output / expected, 1, delta=2e-5, msg=f"{name} {current} at {setting} C")

    def test_figures_from_the_known_circuit(self):
        # the offset of 1 nA is a straight line, so it adds to the gain error and not to the deviation
        log = run_sweeps({"low": 12, "high": 21}, 27, (-40, 85), offset=1e-9)
        figures, points = trim.sweep_figures(trim.parse_sweeps(log), 27, (-40, 85))
        self.assertAlmostEqual(figures["gain_error_range_low_pct"], 100 * (0.992 + 1e-9 / 50e-9 - 1), delta=2e-3)
        self.assertAlmostEqual(figures["gain_error_range_high_pct"], 100 * (1.001 + 50 * 1e-9 / 2e-6 - 1), delta=2e-3)
        self.assertLess(figures["deviation_low_pct"], 2e-3)
        self.assertLess(figures["deviation_high_pct"], 2e-3)
        # the worst drift at the calibration currents is the low range's at -40 C, and over the
        # ranges the high range's at 2 uA and 85 C, where its offset counts most
        self.assertAlmostEqual(figures["drift_cal_pct"], 100 * (1 - 0.993 * (1 - 67e-3)), delta=2e-3)
        self.assertAlmostEqual(figures["drift_range_pct"], 100 * ((1.001 + 50 * 1e-9 / 2e-6) * (1 + 58e-3) - 1), delta=2e-3)
        self.assertEqual(len(points), 24)

    def test_a_temperature_that_was_not_set_is_caught(self):
        lines = trim.sweep_lines(27, (-40,))
        self.assertIn("option temp=-40", lines)
        log = run_sweeps({"low": 16, "high": 16}, 27, ())
        sweeps = trim.parse_sweeps(log.replace("sweep low 27", "sweep low -40"))
        with self.assertRaisesRegex(RuntimeError, "solved at 27"):
            trim.swept_outputs(sweeps, "low", -40)

    def test_the_sweeps_lift_the_shunts(self):
        lines = trim.sweep_lines(27)
        self.assertEqual(lines[:3], ["option rshunt=1e12", "alter rpdshunt = 1e15", "alter ipd dc = 0"])
        self.assertEqual(sum("option temp" in line for line in lines), 0)


def sweep_log(errors, temperatures=(27,), offsets=None):
    """A log of both ranges' sweeps whose outputs carry the given gain errors in percent, one list per (range, temperature)."""
    lines = []
    for setting in temperatures:
        for name, first, last in trim.sweep_table():
            ratio = next(ratio for label, _, _, ratio in trim.RANGES if label == name)
            values = errors.get((name, setting), [0.0] * 4)
            outputs = [current * ratio * (1 + error / 100) for current, error in zip(trim.POINTS[name], values)]
            lines += [f"Doing analysis at TEMP = {setting:.6f} and TNOM = 27.000000",
                      f"sweep {name} {setting} index " + " ".join(str(index) for index in range(first, last + 1)),
                      f"sweep {name} {setting} out " + " ".join(f"{value:.9g}" for value in outputs)]
    return "\n".join(lines) + "\n"


class FiguresOverRange(unittest.TestCase):
    KNOWN = [0.6, -0.2, 0.0, 0.3]

    def figures(self, errors, temperatures=(27,), drift=()):
        return trim.sweep_figures(trim.parse_sweeps(sweep_log(errors, temperatures)), 27, drift)[0]

    def test_known_gain_error_and_deviation(self):
        # each deviation is from the weighted normal equations, solved in exact fractions
        figures = self.figures({("low", 27): self.KNOWN, ("high", 27): self.KNOWN})
        for name, deviation in (("low", 0.331355), ("high", 0.312116)):
            self.assertAlmostEqual(figures[f"gain_error_range_{name}_pct"], 0.6, delta=1e-5)
            self.assertAlmostEqual(figures[f"deviation_{name}_pct"], deviation, delta=1e-5)

    def test_the_sign_of_each_error(self):
        log = sweep_log({("low", 27): self.KNOWN, ("high", 27): [-value for value in self.KNOWN]})
        _, points = trim.sweep_figures(trim.parse_sweeps(log), 27)
        low = [point[5] for point in points if point[1] == "low"]
        high = [point[5] for point in points if point[1] == "high"]
        for found, wanted in zip(low, self.KNOWN):
            self.assertAlmostEqual(found, wanted, delta=1e-6)
        for found, wanted in zip(high, self.KNOWN):
            self.assertAlmostEqual(found, -wanted, delta=1e-6)
        self.assertEqual([point[0] for point in points], ["trim"] * 8)

    def test_largest_error_in_either_order(self):
        for values in ([1.4, 0, 0, -0.9], [-0.9, 0, 0, 1.4], [-1.4, 0, 0, 0.9], [0.9, 0, 0, -1.4]):
            figures = self.figures({("low", 27): values, ("high", 27): list(reversed(values))})
            self.assertAlmostEqual(figures["gain_error_range_low_pct"], 1.4, delta=1e-6, msg=values)
            self.assertAlmostEqual(figures["gain_error_range_high_pct"], 1.4, delta=1e-6, msg=values)

    def test_drift_in_either_order_of_temperature(self):
        temperatures = (27, -40, 85)
        for cold, hot in (([2.5, 0, 0.4, 0], [1.0, 0, -0.7, 0]), ([1.0, 0, -0.7, 0], [-2.5, 0, 0.4, 0])):
            figures = self.figures({("low", -40): cold, ("low", 85): hot}, temperatures, (-40, 85))
            self.assertAlmostEqual(figures["drift_cal_pct"], 0.7, delta=1e-6)
            self.assertAlmostEqual(figures["drift_range_pct"], 2.5, delta=1e-6)

    def test_drift_at_the_calibration_currents_only(self):
        figures = self.figures({("high", 85): [0, 0, -0.55, 1.2]}, (27, -40, 85), (-40, 85))
        self.assertAlmostEqual(figures["drift_cal_pct"], 0.55, delta=1e-6)
        self.assertAlmostEqual(figures["drift_range_pct"], 1.2, delta=1e-6)
        self.assertAlmostEqual(figures["gain_error_range_high_pct"], 0, delta=1e-6)

    def test_no_drift_figures_without_drift(self):
        self.assertNotIn("drift_cal_pct", self.figures({}))

    def test_missing_or_garbled_sweeps_fail(self):
        good = sweep_log({}, (27, -40, 85))
        broken = {
            "no output line": "\n".join(line for line in good.splitlines() if not line.startswith("sweep high 85 out")),
            "no sweep at all": "\n".join(line for line in good.splitlines() if "sweep low -40" not in line),
            "a nan": good.replace("sweep low 27 out 5e-08", "sweep low 27 out nan"),
            "a short sweep": good.replace("sweep high -40 index 5 6 7 8", "sweep high -40 index 5 6 7"),
            "a short output": good.replace("sweep low 85 out 5e-08 ", "sweep low 85 out "),
            "a garbled value": good.replace("sweep low 27 out 5e-08", "sweep low 27 out 5e-08x"),
            "a wrong index": good.replace("sweep low 27 index 1 2 3 4", "sweep low 27 index 1 2 3 5"),
            "no temperature": good.replace("Doing analysis at TEMP = -40.000000", "Doing analysis"),
            "the wrong temperature": good.replace("TEMP = 85.000000", "TEMP = 27.000000"),
        }
        self.assertEqual(len(trim.sweep_figures(trim.parse_sweeps(good), 27, (-40, 85))[1]), 24)
        for what, log in broken.items():
            self.assertNotEqual(log, good, what)
            with self.assertRaises(RuntimeError, msg=what):
                trim.sweep_figures(trim.parse_sweeps(log), 27, (-40, 85))

    def test_drift_only_after_a_27_c_calibration_at_tt(self):
        self.assertEqual(trim.drift_temperatures("tt", 27.0), (-40, 85))
        self.assertEqual(trim.drift_temperatures("tt", 85.0), ())
        self.assertEqual(trim.drift_temperatures("ss_cold", -40.0), ())

    def test_sweep_table_follows_the_points(self):
        self.assertEqual(trim.sweep_table(), [("low", 1, 4), ("high", 5, 8)])
        source = trim.sweep_source()
        self.assertIn("pwl(v(sweepindex), 0, 0, 1, 5e-08, 2, 2e-07, 3, 1e-06, 4, 2e-06, 5, 2e-06, 6, 1e-05, 7, 5e-05, 8, 0.0001)", source)


class BenchOnACannedLog(unittest.TestCase):
    """The bench run whole against an ngspice that prints a stored tt log (extracted core, sample 1)."""

    def run_bench(self, log, corner="tt", temperature="27"):
        folder = tempfile.mkdtemp()
        self.addCleanup(subprocess.run, ["rm", "-rf", folder])
        for name in ("header.spice", "cells.spice"):
            open(os.path.join(folder, name), "w").close()
        canned = os.path.join(folder, "canned.log")
        with open(canned, "w") as handle:
            handle.write(log)
        fake = os.path.join(folder, "ngspice")
        with open(fake, "w") as handle:
            handle.write(f"#!/bin/sh\ncat {canned}\n")
        os.chmod(fake, os.stat(fake).st_mode | stat.S_IXUSR)
        environment = dict(os.environ, PATH=folder + os.pathsep + os.environ["PATH"], SIGNOFF_DIR=folder,
                           SIGNOFF_CORNER=corner, SIGNOFF_TEMP=temperature, SIGNOFF_VDD="3.3", SIGNOFF_VDDD="1.2",
                           SIGNOFF_HEADER=os.path.join(folder, "header.spice"), SIGNOFF_NETLIST=os.path.join(folder, "cells.spice"))
        done = subprocess.run([sys.executable, BENCH], env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                              text=True, timeout=60)
        return done, folder

    def canned(self):
        with open(CASE_LOG) as handle:
            return handle.read()

    def test_figures_of_the_stored_run(self):
        done, folder = self.run_bench(self.canned())
        self.assertEqual(done.returncode, 0, done.stderr)
        printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        self.assertEqual(printed["gain_error_low_pct"], "0.2320")
        self.assertEqual(printed["gain_error_range_low_pct"], "1.3006")
        self.assertEqual(printed["gain_error_range_high_pct"], "0.4312")
        self.assertEqual(printed["deviation_low_pct"], "0.4542")
        self.assertEqual(printed["deviation_high_pct"], "0.2150")
        self.assertEqual(printed["drift_cal_pct"], "0.4400")
        self.assertEqual(printed["drift_range_pct"], "2.0118")
        with open(os.path.join(folder, trim.POINTS_FILE)) as handle:
            rows = handle.read().splitlines()
        self.assertEqual(rows[0].split(), ["case", "range", "temperature_c", "code", "input_a", "output_a", "gain_error_pct"])
        self.assertEqual(rows[1].split()[:5], ["trim", "low", "27", "13", "5e-08"])
        self.assertEqual(rows[8].split()[:5], ["trim", "high", "27", "14", "0.0001"])
        self.assertEqual(rows[9].split()[:5], ["drift", "low", "-40", "13", "5e-08"])
        self.assertEqual([row.split()[0] for row in rows[1:]], ["trim"] * 8 + ["drift"] * 16)
        self.assertEqual(len(rows), 25)
        with open(os.path.join(folder, trim.CPU_FILE)) as handle:
            seconds = handle.read().splitlines()
        self.assertEqual(len(seconds), 1)
        self.assertGreaterEqual(float(seconds[0]), 0)

    def test_garbled_logs_fail_and_print_no_figure(self):
        good = self.canned()
        broken = {
            "no sweep output": good.replace("sweep high 27 out", "sweep high 27 outcome"),
            "a nan": good.replace("sweep low 85 out 5.03838E-08", "sweep low 85 out nan"),
            "a short sweep": good.replace("sweep low -40 out 5.10059E-08 ", "sweep low -40 out "),
            "a nan output": good.replace("output low 1.00232E-06", "output low nan"),
            "no found code": good.replace("found high 14\n", ""),
        }
        for what, log in broken.items():
            self.assertNotEqual(log, good, what)
            done, _ = self.run_bench(log)
            self.assertNotEqual(done.returncode, 0, what)
            self.assertEqual(done.stdout, "", what)

    def test_no_drift_away_from_tt(self):
        done, _ = self.run_bench(self.canned(), corner="ss_cold")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("gain_error_range_low_pct = 1.3006", done.stdout)
        self.assertNotIn("drift", done.stdout)


if __name__ == "__main__":
    unittest.main()
