import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

FLOW = Path(__file__).resolve().parent.parent / "flow"
sys.path.insert(0, str(FLOW))

import reports

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


class RouteDrc(unittest.TestCase):
    def test_cramped_route(self):
        self.assertEqual(reports.route_drc_count(case("route_drc_cramped.rpt"), case("route_cramped.log")), 195)

    def test_clean_route_takes_last_iteration(self):
        self.assertEqual(reports.route_drc_count(case("route_drc_clean.rpt"), case("route_clean.log")), 0)

    def test_cut_report_fails(self):
        with self.assertRaises(reports.ReportError):
            reports.route_drc_count(case("route_drc_cut.rpt"), case("route_cramped.log"))

    def test_empty_report_against_dirty_log_fails(self):
        with self.assertRaises(reports.ReportError):
            reports.route_drc_count(case("route_drc_clean.rpt"), case("route_cramped.log"))

    def test_log_without_count_fails(self):
        with self.assertRaises(reports.ReportError):
            reports.route_drc_count(case("route_drc_clean.rpt"), "")


class Antenna(unittest.TestCase):
    def test_one_net(self):
        self.assertEqual(reports.antenna_count(case("antenna_spread.log"), case("route_spread.log")), 1)

    def test_clean(self):
        self.assertEqual(reports.antenna_count(case("antenna_clean.log"), case("route_clean.log")), 0)

    def test_cut_report_fails(self):
        with self.assertRaises(reports.ReportError):
            reports.antenna_count(case("antenna_cut.log"), case("route_spread.log"))

    def test_garbled_line_fails(self):
        with self.assertRaises(reports.ReportError):
            reports.antenna_count(case("antenna_spread.log") + "Net rst_n has 2 violations\n", case("route_spread.log"))


class Metrics(unittest.TestCase):
    def test_drv_sum(self):
        self.assertEqual(reports.drv_count(case("metrics_drv.json")), 3)

    def test_missing_key_fails(self):
        with self.assertRaises(reports.ReportError):
            reports.drv_count(case("metrics_no_cap.json"))

    def test_cut_json_fails(self):
        with self.assertRaises(reports.ReportError):
            reports.drv_count(case("metrics_drv.json")[:120])


class LayoutDrc(unittest.TestCase):
    def test_density_only(self):
        self.assertEqual(reports.layout_drc_count(case("layout_drc_density.lyrdb")), 0)

    def test_spacing_counted(self):
        self.assertEqual(reports.layout_drc_count(case("layout_drc_spacing.lyrdb")), 2)

    def test_cut_database_fails(self):
        with self.assertRaises(reports.ReportError):
            reports.layout_drc_count(case("layout_drc_cut.lyrdb"))


class Slack(unittest.TestCase):
    def test_corner(self):
        self.assertEqual(reports.corner_slacks(case("slack_slow.rpt")), (298.9138, 0.2836))

    def test_worst_in_both_orders(self):
        slow = case("slack_slow.rpt")
        fast = case("slack_fast.rpt")
        self.assertEqual(reports.worst_slacks([slow, fast]), (298.9138, 0.1196))
        self.assertEqual(reports.worst_slacks([fast, slow]), (298.9138, 0.1196))

    def test_negative_wins(self):
        slow = case("slack_slow.rpt")
        negative = case("slack_negative.rpt")
        self.assertEqual(reports.worst_slacks([slow, negative]), (-0.7042, 0.0517))
        self.assertEqual(reports.worst_slacks([negative, slow]), (-0.7042, 0.0517))

    def test_unreadable_reports_fail(self):
        for name in ("slack_infinite.rpt", "slack_no_hold.rpt", "slack_unannotated.rpt"):
            with self.subTest(name=name), self.assertRaises(reports.ReportError):
                reports.worst_slacks([case("slack_slow.rpt"), case(name)])

    def test_no_reports_fail(self):
        with self.assertRaises(reports.ReportError):
            reports.worst_slacks([])


class Command(unittest.TestCase):
    def run_reports(self, folder, *slack):
        return subprocess.run(
            [sys.executable, str(FLOW / "reports.py"), folder, folder, *slack],
            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, timeout=60)

    def fill(self, folder):
        for source, target in (("route_drc_clean.rpt", "5_route_drc.rpt"), ("route_clean.log", "5_2_route.log"),
                               ("antenna_clean.log", "drt_antennas.log"), ("metrics_drv.json", "6_report.json"),
                               ("layout_drc_spacing.lyrdb", "6_drc.lyrdb")):
            Path(folder, target).write_text(case(source))

    def test_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            self.fill(folder)
            done = self.run_reports(folder, str(CASES / "slack_slow.rpt"), str(CASES / "slack_negative.rpt"))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(done.stdout.splitlines(),
                         ["violations = 5", "setup_slack_ns = -0.7042", "hold_slack_ns = 0.0517"])

    def test_missing_report_prints_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            self.fill(folder)
            os.remove(os.path.join(folder, "drt_antennas.log"))
            done = self.run_reports(folder, str(CASES / "slack_slow.rpt"))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
