import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import fold

SCHEMATIC = """** sch_path: pair.sch
.subckt pair vdd vss a b bias
*.iopin vdd
XMa a bias vss vss sg13_hv_nmos w=3u l=1u ng=3 m=1
XMb b bias vss vss sg13_hv_nmos w=4u
+ l=1u ng=2 m=1
XCc a vss cap_cmim w=5u l=5u m=1
.ends
"""

# three fingers of Ma (one turned round), two of Mb (one turned round) and a shorted dummy
EXTRACTED = """* pair, extracted by Magic
.subckt pair vdd vss a b bias
X0 a bias vss vss sg13_hv_nmos ad=0.2p pd=2.4u as=0.1p ps=1.2u w=1u l=1u pre_layout=0
X1 vss bias b vss sg13_hv_nmos ad=0.3p pd=2.6u as=0.4p ps=4.8u w=2u l=1u pre_layout=0
X2 a bias vss vss sg13_hv_nmos ad=0.2p pd=2.4u as=0.1p ps=1.2u w=1u l=1u pre_layout=0
X3 vss bias vss vss sg13_hv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=1u l=1u pre_layout=0
X4 vss bias a vss sg13_hv_nmos ad=0.1p pd=1.2u as=0.2p ps=2.4u w=1u l=1u pre_layout=0
X5 b bias vss vss sg13_hv_nmos ad=0.4p pd=4.8u as=0.3p ps=2.6u w=2u l=1u pre_layout=0
X6 a vss cap_cmim l=5u w=5u
Cw0 a b 1.5e-15
Cw1 a vss 2.0e-15
.ends pair
"""


class Files(unittest.TestCase):
    def write(self, text, suffix=".spice"):
        handle = tempfile.NamedTemporaryFile("w", suffix=suffix, delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def instances(self, text):
        lines = {}
        for line in text.splitlines():
            words = line.split()
            if words and words[0][0] in "XC":
                lines[words[0]] = words
        return lines

    def params(self, words):
        return {key: text for key, _, text in (word.partition("=") for word in words if "=" in word)}


class Folding(Files):
    def setUp(self):
        text, self.summary, self.missing = fold.fold(self.write(EXTRACTED), self.write(SCHEMATIC))
        self.lines = self.instances(text)

    def test_one_instance_per_schematic_device(self):
        transistors = [name for name, words in self.lines.items() if name[0] == "X" and words[5].startswith("sg13_")]
        self.assertEqual(sorted(transistors), ["XMa", "XMb"])
        self.assertEqual(self.missing, [])

    def test_three_fingers_summed(self):
        words = self.lines["XMa"]
        self.assertEqual(words[1:6], ["a", "bias", "vss", "vss", "sg13_hv_nmos"])
        params = self.params(words)
        self.assertEqual(params["ng"], "3")
        self.assertAlmostEqual(fold.value(params["w"], ""), 3e-6)
        self.assertAlmostEqual(fold.value(params["ad"], ""), 0.6e-12)
        self.assertAlmostEqual(fold.value(params["as"], ""), 0.3e-12)
        self.assertAlmostEqual(fold.value(params["pd"], ""), 7.2e-6)
        self.assertAlmostEqual(fold.value(params["ps"], ""), 3.6e-6)
        self.assertEqual(params["pre_layout"], "0")

    def test_swapped_fingers_keep_schematic_drain(self):
        words = self.lines["XMb"]
        self.assertEqual(words[1:5], ["b", "bias", "vss", "vss"])
        params = self.params(words)
        self.assertEqual(params["ng"], "2")
        self.assertAlmostEqual(fold.value(params["w"], ""), 4e-6)
        self.assertAlmostEqual(fold.value(params["ad"], ""), 0.8e-12)
        self.assertAlmostEqual(fold.value(params["as"], ""), 0.6e-12)
        self.assertAlmostEqual(fold.value(params["pd"], ""), 9.6e-6)
        self.assertAlmostEqual(fold.value(params["ps"], ""), 5.2e-6)

    def test_capacitors_kept(self):
        self.assertEqual(self.lines["XCc"][1:], ["a", "vss", "cap_cmim", "l=5u", "w=5u"])
        self.assertEqual(self.lines["Cw0"][1:], ["a", "b", "1.5e-15"])
        self.assertEqual(self.lines["Cw1"][1:], ["a", "vss", "2.0e-15"])

    def test_dummy_dropped(self):
        self.assertNotIn("X3", self.lines)
        self.assertEqual([(name, count) for name, count, _ in self.summary], [("XMa", 3), ("XMb", 2)])


class Failures(Files):
    def run_fold(self, extracted, schematic):
        return subprocess.run([sys.executable, os.path.join(ROOT, "layout", "fold.py"), extracted, schematic],
                              capture_output=True, text=True)

    def test_missing_file(self):
        result = self.run_fold(os.path.join(tempfile.gettempdir(), "no_such_extraction.spice"), self.write(SCHEMATIC))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)

    def test_garbled_line(self):
        garbled = EXTRACTED.replace("Cw0 a b 1.5e-15", "Cw0 a b 1.5e-1x5")
        result = self.run_fold(self.write(garbled), self.write(SCHEMATIC))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("is not a number", result.stderr)

    def test_unknown_statement(self):
        garbled = EXTRACTED.replace("Cw1 a vss 2.0e-15", "Q1 a b vss npn13G2")
        with self.assertRaises(fold.FoldError):
            fold.fold(self.write(garbled), self.write(SCHEMATIC))

    def test_finger_without_schematic_device(self):
        stray = EXTRACTED.replace("X2 a bias vss", "X2 a vdd vss")
        result = self.run_fold(self.write(stray), self.write(SCHEMATIC))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("matches no schematic device", result.stderr)



class Matching(Files):
    def test_unnamed_inner_nets(self):
        schematic = """.subckt branch out vss bias cas
XMu1 ud1 bias vss vss sg13_hv_nmos w=2u l=5u ng=2 m=1
XMc1 out cas ud1 vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XMu2 ud2 cas vss vss sg13_hv_nmos w=1u l=5u ng=1 m=1
XMc2 out cas ud2 vss sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
"""
        extracted = """.subckt branch out vss bias cas
X0 net_7_1 bias vss vss sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=5u
X1 vss bias net_7_1 vss sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=5u
X2 out cas net_7_1 vss sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u
X3 net_2_9 cas vss vss sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=5u
X4 out cas net_2_9 vss sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u
Cw0 net_2_9 vss 1e-16
.ends branch
"""
        text, summary, _ = fold.fold(self.write(extracted), self.write(schematic))
        lines = self.instances(text)
        self.assertEqual(lines["XMu1"][1:5], ["ud1", "bias", "vss", "vss"])
        self.assertEqual(lines["XMc2"][1:5], ["out", "cas", "ud2", "vss"])
        self.assertEqual(lines["Cw0"][1:3], ["ud2", "vss"])
        self.assertNotIn("net_", text)

    def test_parallel_devices_share_by_count(self):
        schematic = SCHEMATIC.replace("XMb b bias vss vss", "XMb a bias vss vss")
        extracted = EXTRACTED.replace("vss bias b vss", "vss bias a vss").replace("X5 b bias", "X5 a bias")
        text, summary, _ = fold.fold(self.write(extracted), self.write(schematic))
        self.assertEqual([(name, count) for name, count, _ in summary], [("XMa", 3), ("XMb", 2)])


if __name__ == "__main__":
    unittest.main()
