import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure
import trim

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

    def test_range_entry_solves_only_what_changed(self):
        low = trim.equalized_start("low", 0, 1e-6)
        self.assertEqual(low.count("op"), 1)
        high = trim.equalized_start("high", 1, 50e-6, (0, 1e-6))
        self.assertEqual([line for line in high if line.startswith("alter ipd")],
                         ["alter ipd dc = 2e-06", "alter ipd dc = 5e-06", "alter ipd dc = 1e-05", "alter ipd dc = 2e-05",
                          "alter ipd dc = 5e-05"])
        self.assertEqual(high.count("op"), 7)
        self.assertIn("alter vrange dc = $&range_level", high)

    def test_transient_levels(self):
        self.assertIn("tran 100n", trim.comparator_trial("v(x)"))
        self.assertIn("0 20n", trim.comparator_trial("v(x)", 2))
        with self.assertRaises(ValueError):
            trim.comparator_trial("v(x)", 3)

    def test_unsolved_points_are_caught(self):
        self.assertTrue(trim.failed_points("Note: transient op started\n"))
        self.assertTrue(trim.failed_points("doAnalyses: iteration limit reached\n"))
        self.assertFalse(trim.failed_points("Note: Starting dynamic gmin stepping\n"))


if __name__ == "__main__":
    unittest.main()
