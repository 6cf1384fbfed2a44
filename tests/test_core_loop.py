import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "netlist"))

import core_loop

CORE = """.subckt core vdd vss in vref g2
xinput vdd vss in vref g ota ota tcopy floor clamp rgc_input
xmirror vdd vss g mirror
.ends core
"""

TOP = """.include core.spice
* loads beyond the core
.subckt wacrssi vdd vss
xcore vdd vss in vref g2 core
xbias vdd vss bias
.ends wacrssi
"""


def read(name):
    with open(os.path.join(ROOT, "netlist", name)) as handle:
        return handle.read()


class CoreLoop(unittest.TestCase):
    def test_product_netlists_differ_only_at_the_break(self):
        core, top = read("core.spice"), read("wacrssi.spice")
        loop = core_loop.split_loop(core).splitlines()
        added = [line for line in loop if line not in core.splitlines()]
        removed = [line for line in core.splitlines() if line not in loop]
        self.assertEqual(sorted(removed), sorted(["xinput vdd vss in vref g ota ota tcopy floor clamp rgc_input",
                                                  ".subckt core vdd vss in vref out sum vcn1 vcn2 floor clamp range_h range_b cal_h cal_b",
                                                  ".ends core"]))
        self.assertIn(".subckt core_loop vdd vss in vref out sum vcn1 vcn2 floor clamp range_h range_b cal_h cal_b", added)
        self.assertIn("xinput vdd vss in vref g ota mcg tcopy floor clamp rgc_input", added)
        self.assertIn("vloop ota mcg dc 0 ac 0", added)
        self.assertIn("iloop vss mcg dc 0 ac 0", added)
        self.assertEqual(len([line for line in added if not line.startswith("*")]), 5)
        wrapped = core_loop.top_loop(top).splitlines()
        changed = [line for line in wrapped if line not in top.splitlines()]
        self.assertEqual(len(changed), 3)
        self.assertTrue(any(line.endswith(" core_loop") for line in changed))

    def test_known_netlist(self):
        loop = core_loop.split_loop(CORE)
        self.assertIn(".subckt core_loop vdd vss in vref g2", loop)
        self.assertIn("xinput vdd vss in vref g ota mcg tcopy floor clamp rgc_input", loop)
        self.assertIn("xmirror vdd vss g mirror", loop)
        self.assertTrue(loop.rstrip().endswith(".ends core_loop"))
        top = core_loop.top_loop(TOP)
        self.assertNotIn(".include", top)
        self.assertIn("xcore vdd vss in vref g2 core_loop", top)
        self.assertIn("xbias vdd vss bias", top)
        self.assertIn(".subckt wacrssi_loop vdd vss", top)

    def test_refuses_a_core_without_the_joined_pins(self):
        with self.assertRaises(ValueError):
            core_loop.split_loop(CORE.replace("ota ota", "ota mcg"))
        with self.assertRaises(ValueError):
            core_loop.split_loop(CORE.replace("rgc_input", "other"))
        with self.assertRaises(ValueError):
            core_loop.top_loop(TOP.replace(" core\n", " other\n"))

    def test_missing_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, os.path.join(ROOT, "netlist", "core_loop.py"), os.path.join(folder, "none.spice"),
                                   os.path.join(ROOT, "netlist", "wacrssi.spice"), os.path.join(folder, "out.spice")],
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse(os.path.exists(os.path.join(folder, "out.spice")))


if __name__ == "__main__":
    unittest.main()
