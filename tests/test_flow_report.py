import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_report  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "flow", "flow_report.py")


def case(name):
    return os.path.join(CASES, name)


def figures(drc="flow_drc_clean.rpt", route="flow_route_clean.log",
            corners="flow_corners_clean.rpt", metrics="flow_metrics_clean.json"):
    return flow_report.figures(case(drc), case(route), case(corners), case(metrics))


def stage_folder(folder, drc="flow_drc_clean.rpt", route="flow_route_clean.log",
                 corners="flow_corners_clean.rpt", metrics="flow_metrics_clean.json"):
    for source, name in ((drc, "5_route_drc.rpt"), (route, "5_2_route.log"),
                         (corners, "6_corner_slack.rpt"), (metrics, "6_report.json")):
        if source is not None:
            shutil.copy(case(source), os.path.join(folder, name))


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT, folder, folder], capture_output=True, text=True)


class KnownAnswers(unittest.TestCase):

    def test_clean_route(self):
        self.assertEqual(figures()["route_violations"], 0)

    def test_negative_slack_keeps_its_sign(self):
        result = figures(corners="flow_corners_swapped.rpt", metrics="flow_metrics_swapped.json")
        self.assertAlmostEqual(result["setup_slack_ns"], -0.4870, delta=0.0001)

    def test_worst_corner_listed_first(self):
        # setup is worst at slow, listed first; hold is worst at fast, listed second
        result = figures()
        self.assertAlmostEqual(result["setup_slack_ns"], 0.1828, delta=0.0001)
        self.assertAlmostEqual(result["hold_slack_ns"], 0.2875, delta=0.0001)

    def test_worst_corner_listed_second(self):
        # fast comes first: setup is worst at fast, hold is worst at slow, listed second
        result = figures(corners="flow_corners_swapped.rpt", metrics="flow_metrics_swapped.json")
        self.assertAlmostEqual(result["setup_slack_ns"], -0.4870, delta=0.0001)
        self.assertAlmostEqual(result["hold_slack_ns"], 0.0310, delta=0.0001)

    def test_violations_counted(self):
        result = figures(drc="flow_drc_three.rpt", route="flow_route_three.log")
        self.assertEqual(result["route_violations"], 3)

    def test_script_prints_three_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            stage_folder(folder, drc="flow_drc_three.rpt", route="flow_route_three.log",
                         corners="flow_corners_swapped.rpt", metrics="flow_metrics_swapped.json")
            run = run_script(folder)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(run.stdout.splitlines(),
                         ["route_violations = 3", "setup_slack_ns = -0.4870", "hold_slack_ns = 0.0310"])


class BadInputs(unittest.TestCase):

    def test_missing_corner_report_fails(self):
        with self.assertRaises(flow_report.ReportError):
            figures(corners="flow_no_such_corners.rpt")

    def test_missing_drc_report_fails(self):
        with self.assertRaises(flow_report.ReportError):
            figures(drc="flow_no_such_drc.rpt")

    def test_script_fails_on_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            stage_folder(folder, metrics=None)
            run = run_script(folder)
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("6_report.json", run.stderr)
        self.assertEqual(run.stdout, "")

    def test_garbled_slack_fails(self):
        with self.assertRaises(flow_report.ReportError):
            figures(corners="flow_corners_garbled.rpt")

    def test_missing_hold_section_fails(self):
        with self.assertRaises(flow_report.ReportError):
            figures(corners="flow_corners_no_hold.rpt")

    def test_garbled_drc_report_fails(self):
        with self.assertRaises(flow_report.ReportError):
            figures(drc="flow_drc_garbled.rpt", route="flow_route_three.log")

    def test_unfinished_route_fails(self):
        with self.assertRaises(flow_report.ReportError):
            figures(route="flow_route_unfinished.log")

    def test_report_and_log_disagreeing_fails(self):
        with self.assertRaises(flow_report.ReportError):
            figures(drc="flow_drc_three.rpt", route="flow_route_clean.log")

    def test_corners_against_other_metrics_fail(self):
        with self.assertRaises(flow_report.ReportError):
            figures(corners="flow_corners_clean.rpt", metrics="flow_metrics_swapped.json")


if __name__ == "__main__":
    unittest.main()
