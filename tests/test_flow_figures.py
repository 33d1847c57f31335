#!/usr/bin/env python3
"""flow/figures.py against typed excerpts of the flow's reports and route log (tests/cases/flow)."""
import contextlib
import importlib.util
import io
import os
import shutil
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "flow")
spec = importlib.util.spec_from_file_location(
    "flow_figures", os.path.join(HERE, "..", "flow", "figures.py"))
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


class FlowFigures(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()
        shutil.copytree(CASES, self.root, dirs_exist_ok=True)

    def tearDown(self):
        shutil.rmtree(self.root)

    def path(self, case, name):
        return os.path.join(self.root, case, name)

    def write(self, case, name, text):
        with open(self.path(case, name), "w") as f:
            f.write(text)

    def run_main(self, case):
        out, err = io.StringIO(), io.StringIO()
        folder = os.path.join(self.root, case)
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = figures.main([folder, folder])
        return status, out.getvalue(), err.getvalue()

    def slack(self, text):
        self.write("routed", "6_corner_slack.rpt", text)
        return figures.worst_slack(figures.corner_slack(self.path("routed", "6_corner_slack.rpt")))

    def assert_fails(self, case):
        with self.assertRaises(figures.FlowError):
            figures.figures(os.path.join(self.root, case), os.path.join(self.root, case))
        status, out, err = self.run_main(case)
        self.assertEqual(status, 1)
        self.assertNotIn(" = ", out)
        self.assertIn("flow:", err)

    # known answers
    def test_known_reports_give_known_figures(self):
        status, out, _ = self.run_main("routed")
        self.assertEqual(status, 0)
        self.assertIn("setup_slack_ns = 19.9468\n", out)
        self.assertIn("hold_slack_ns = 0.1604\n", out)
        self.assertIn("violations = 0\n", out)

    def test_violations_are_the_last_drc_count_plus_the_last_antenna_count(self):
        status, out, _ = self.run_main("violations")
        self.assertEqual(status, 0)
        self.assertIn("violations = 3\n", out)

    def test_worst_corner_in_either_order(self):
        slow = "corner slow setup_slack 5.0000 hold_slack 0.3000\n"
        fast = "corner fast setup_slack 2.0000 hold_slack 0.9000\n"
        self.assertEqual(self.slack(slow + fast), (2.0, 0.3))
        self.assertEqual(self.slack(fast + slow), (2.0, 0.3))

    def test_negative_slack_is_the_worst_and_stays_negative(self):
        for text in ("corner slow setup_slack 0.5000 hold_slack -0.0400\n"
                     "corner fast setup_slack -0.2500 hold_slack 0.1000\n",
                     "corner fast setup_slack -0.2500 hold_slack 0.1000\n"
                     "corner slow setup_slack 0.5000 hold_slack -0.0400\n"):
            self.assertEqual(self.slack(text), (-0.25, -0.04))

    # missing or garbled input
    def test_missing_slack_report_fails(self):
        os.remove(self.path("routed", "6_corner_slack.rpt"))
        self.assert_fails("routed")

    def test_garbled_slack_line_fails(self):
        self.write("routed", "6_corner_slack.rpt",
                   "corner slow setup_slack 19.9468 hold_slack 0.6618\n"
                   "corner fast setup_slack 19.97x hold_slack 0.1604\n")
        self.assert_fails("routed")

    def test_stray_line_fails(self):
        with open(self.path("routed", "6_corner_slack.rpt"), "a") as f:
            f.write("worst slack max 19.95\n")
        self.assert_fails("routed")

    def test_missing_corner_fails(self):
        self.write("routed", "6_corner_slack.rpt", "corner slow setup_slack 19.9468 hold_slack 0.6618\n")
        self.assert_fails("routed")

    def test_empty_slack_report_fails(self):
        self.write("routed", "6_corner_slack.rpt", "")
        self.assert_fails("routed")

    def test_corner_without_timed_paths_fails(self):
        self.write("routed", "6_corner_slack.rpt",
                   "corner slow setup_slack 19.9468 hold_slack 0.6618\n"
                   "corner fast setup_slack 1e+30 hold_slack 1e+30\n")
        self.assert_fails("routed")

    def test_missing_route_log_fails(self):
        os.remove(self.path("routed", "5_2_route.log"))
        self.assert_fails("routed")

    def test_route_log_without_antenna_count_fails(self):
        with open(self.path("routed", "5_2_route.log")) as f:
            text = f.read()
        self.write("routed", "5_2_route.log",
                   "".join(line for line in text.splitlines(True) if "ANT-0002" not in line))
        self.assert_fails("routed")

    def test_route_log_without_drc_count_fails(self):
        self.write("routed", "5_2_route.log", "[INFO ANT-0002] Found 0 net violations.\n")
        self.assert_fails("routed")

    def test_drc_report_that_disagrees_with_the_log_fails(self):
        self.write("routed", "5_route_drc.rpt", "violation type: Short\n\tsrcs: net7 _04_\n")
        self.assert_fails("routed")

    def test_missing_drc_report_fails(self):
        os.remove(self.path("violations", "5_route_drc.rpt"))
        self.assert_fails("violations")

    def test_missing_antenna_report_fails(self):
        os.remove(self.path("routed", "drt_antennas.log"))
        self.assert_fails("routed")


if __name__ == "__main__":
    unittest.main()
