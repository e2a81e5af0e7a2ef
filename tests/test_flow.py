"""Tests of the flow script's parsing and failure handling"""

import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow.py"

spec = importlib.util.spec_from_file_location("flow_script", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def report_text():
    return (CASES / "flow_report_slow.log").read_text()


def replace_line(text, key, line):
    lines = [line if row.startswith(f"report: {key} ") else row for row in text.splitlines()]
    return "\n".join(lines) + "\n"


class ParseReport(unittest.TestCase):

    def test_known_answer(self):
        figures = flow.parse_report(report_text())
        self.assertAlmostEqual(figures["setup_slack_ns"], 0.1548, places=6)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.4820, places=6)
        self.assertEqual(figures["cells"], 19)
        self.assertEqual(figures["antenna_violations"], 0)
        self.assertAlmostEqual(figures["die_width_um"], 60.0)

    def test_negative_slack_keeps_its_sign(self):
        text = replace_line(report_text(), "hold_slack_ns", "report: hold_slack_ns -0.0312")
        self.assertAlmostEqual(flow.parse_report(text)["hold_slack_ns"], -0.0312, places=6)

    def test_unconstrained_slack_fails(self):
        for word in ("INF", "1000000000000000019884624838656.0000", "nan"):
            text = replace_line(report_text(), "setup_slack_ns", f"report: setup_slack_ns {word}")
            with self.assertRaises(flow.FlowError, msg=word):
                flow.parse_report(text)

    def test_missing_figure_fails(self):
        text = "\n".join(row for row in report_text().splitlines() if "hold_slack_ns" not in row)
        with self.assertRaises(flow.FlowError):
            flow.parse_report(text)

    def test_empty_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.parse_report("")

    def test_garbled_lines_fail(self):
        for line in ("report: setup_slack_ns", "report: cells 19.5", "report: unknown_key 1",
                     "report: setup_slack_ns 0.1 ns"):
            key = line.split()[1]
            text = replace_line(report_text(), key, line) if key in flow.REPORT_KEYS else report_text() + line
            with self.assertRaises(flow.FlowError, msg=line):
                flow.parse_report(text)

    def test_repeated_figure_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.parse_report(report_text() + "report: setup_slack_ns 5.0\n")


class RouteViolations(unittest.TestCase):

    def setUp(self):
        self.report = (CASES / "flow_route_drc_three.rpt").read_text()
        self.log = (CASES / "flow_route_three.log").read_text()

    def test_known_answer(self):
        self.assertEqual(flow.count_route_violations(self.report, self.log), 3)

    def test_clean_route(self):
        self.assertEqual(flow.count_route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n"), 0)

    def test_report_and_log_disagree(self):
        with self.assertRaises(flow.FlowError):
            flow.count_route_violations("", self.log)
        with self.assertRaises(flow.FlowError):
            flow.count_route_violations(self.report, "[INFO DRT-0199]   Number of violations = 0.\n")

    def test_last_count_of_the_log_counts(self):
        log = self.log + "[INFO DRT-0199]   Number of violations = 0.\n"
        self.assertEqual(flow.count_route_violations("", log), 0)

    def test_missing_log_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.count_route_violations(self.report, "")

    def test_truncated_report_fails(self):
        truncated = "\n".join(self.report.splitlines()[:-1])
        with self.assertRaises(flow.FlowError):
            flow.count_route_violations(truncated, self.log)

    def test_garbled_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.count_route_violations(self.report.replace("bbox = (", "bbox ("), self.log)


class DrcTotal(unittest.TestCase):

    def test_worst_antenna_count_in_both_orders(self):
        self.assertEqual(flow.drc_total(2, [0, 3]), 5)
        self.assertEqual(flow.drc_total(2, [3, 0]), 5)

    def test_no_antenna_check_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.drc_total(0, [])


class FailedRun(unittest.TestCase):
    """The script on a stand-in flow prints no figure and exits non-zero."""

    def run_script(self, makefile):
        with tempfile.TemporaryDirectory() as folder:
            flow_home = Path(folder, "flow_home")
            flow_home.mkdir()
            Path(flow_home, "Makefile").write_text(makefile)
            env = dict(os.environ, FLOW_HOME=str(flow_home))
            return subprocess.run([sys.executable, str(SCRIPT), "--work", str(Path(folder, "work")),
                                   "--timeout", "2"], env=env, capture_output=True, text=True, timeout=60)

    def assert_failed(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)
        self.assertIn("FAILED", result.stderr)

    def test_failed_step(self):
        self.assert_failed(self.run_script("finish:\n\t@echo placement failed; exit 3\n"))

    def test_missing_report(self):
        self.assert_failed(self.run_script("finish:\n\t@echo done\n"))

    def test_time_out(self):
        self.assert_failed(self.run_script("finish:\n\tsleep 60\n"))

    def test_missing_flow(self):
        with tempfile.TemporaryDirectory() as folder:
            env = dict(os.environ, FLOW_HOME=folder)
            result = subprocess.run([sys.executable, str(SCRIPT), "--work", str(Path(folder, "work"))],
                                    env=env, capture_output=True, text=True, timeout=60)
        self.assert_failed(result)


if __name__ == "__main__":
    unittest.main()
