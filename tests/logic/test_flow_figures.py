import contextlib
import io
import json
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

CLEAN = """slow setup 4.3640
slow hold 0.4321
slow recovery 398.8679
slow removal 0.5724
slow passthrough 18.6699
fast setup 4.7628
fast hold 0.1779
fast recovery 399.5465
fast removal 0.2380
fast passthrough 19.4725
"""

ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}


def with_value(text, corner, check, value):
    lines = [
        f"{corner} {check} {value}" if line.split()[:2] == [corner, check] else line
        for line in text.splitlines()
    ]
    return "\n".join(lines) + "\n"


class Figures(unittest.TestCase):
    def values(self, text, route=ROUTE):
        return figures.figures(figures.read_corners(text), route)

    def test_clean_run(self):
        values = self.values(CLEAN)
        self.assertEqual(values["violations"], 0)
        self.assertAlmostEqual(values["setup_slack_ns"], 4.364)
        self.assertAlmostEqual(values["hold_slack_ns"], 0.1779)
        self.assertAlmostEqual(values["recovery_slack_ns"], 398.8679)
        self.assertAlmostEqual(values["removal_slack_ns"], 0.238)
        self.assertAlmostEqual(values["passthrough_slack_ns"], 18.6699)

    def test_worse_corner_in_both_orders(self):
        slow_worse = with_value(with_value(CLEAN, "slow", "hold", "0.05"), "fast", "hold", "0.09")
        fast_worse = with_value(with_value(CLEAN, "slow", "hold", "0.09"), "fast", "hold", "0.05")
        self.assertAlmostEqual(self.values(slow_worse)["hold_slack_ns"], 0.05)
        self.assertAlmostEqual(self.values(fast_worse)["hold_slack_ns"], 0.05)

    def test_negative_slack_keeps_its_sign(self):
        text = with_value(CLEAN, "slow", "setup", "-2.48")
        self.assertAlmostEqual(self.values(text)["setup_slack_ns"], -2.48)

    def test_recovery_and_removal_count_in_the_slacks(self):
        text = with_value(with_value(CLEAN, "fast", "recovery", "1.5"), "slow", "removal", "-0.12")
        values = self.values(text)
        self.assertAlmostEqual(values["setup_slack_ns"], 1.5)
        self.assertAlmostEqual(values["hold_slack_ns"], -0.12)

    def test_violations_add_drc_and_antenna(self):
        route = {"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 2}
        self.assertEqual(self.values(CLEAN, route)["violations"], 5)

    def test_missing_corner_fails(self):
        text = "".join(line + "\n" for line in CLEAN.splitlines() if not line.startswith("fast hold"))
        with self.assertRaises(figures.ReportError):
            figures.read_corners(text)

    def test_garbled_line_fails(self):
        with self.assertRaises(figures.ReportError):
            figures.read_corners(CLEAN + "fast setup\n")
        with self.assertRaises(figures.ReportError):
            figures.read_corners(with_value(CLEAN, "slow", "setup", "INF-ish"))

    def test_missing_metric_fails(self):
        with self.assertRaises(figures.ReportError):
            self.values(CLEAN, {"detailedroute__route__drc_errors": 0})
        with self.assertRaises(figures.ReportError):
            self.values(CLEAN, {**ROUTE, "detailedroute__route__drc_errors": "N/A"})


def run_main(work):
    with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()):
        status = figures.main(["figures.py", work])
    return status, out.getvalue()


class Work(unittest.TestCase):
    def write(self, work, corners=CLEAN, route=ROUTE):
        reports = Path(work) / "reports" / figures.FLOW_PATH
        logs = Path(work) / "logs" / figures.FLOW_PATH
        reports.mkdir(parents=True)
        logs.mkdir(parents=True)
        if corners is not None:
            (reports / "6_corners.rpt").write_text(corners)
        if route is not None:
            (logs / "5_2_route.json").write_text(route if isinstance(route, str) else json.dumps(route))

    def test_reads_work_folder(self):
        with tempfile.TemporaryDirectory() as work:
            self.write(work)
            status, out = run_main(work)
        self.assertEqual(status, 0)
        self.assertIn("violations = 0\n", out)
        self.assertIn("setup_slack_ns = 4.3640\n", out)
        self.assertIn("hold_slack_ns = 0.1779\n", out)

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as work:
            self.write(work, corners=None)
            self.assertEqual(run_main(work)[0], 1)
        with tempfile.TemporaryDirectory() as work:
            self.write(work, route=None)
            self.assertEqual(run_main(work)[0], 1)

    def test_unreadable_metrics_fail(self):
        with tempfile.TemporaryDirectory() as work:
            self.write(work, route="{\"detailedroute__route__drc")
            self.assertEqual(run_main(work)[0], 1)


class Script(unittest.TestCase):
    def run_flow(self, flow_home, makefile=None):
        with tempfile.TemporaryDirectory() as work:
            if makefile is not None:
                Path(flow_home, "Makefile").write_text(makefile)
            environment = {**os.environ, "FLOW_HOME": flow_home, "SIGNOFF_DIR": work}
            return subprocess.run(["bash", str(ROOT / "flow" / "flow.sh")], env=environment,
                                  capture_output=True, text=True, timeout=60)

    def test_missing_flow_fails(self):
        with tempfile.TemporaryDirectory() as flow_home:
            result = self.run_flow(flow_home)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("violations =", result.stdout)

    def test_stopped_flow_fails(self):
        with tempfile.TemporaryDirectory() as flow_home:
            result = self.run_flow(flow_home, "finish:\n\tfalse\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("violations =", result.stdout)

    def test_flow_without_reports_fails(self):
        with tempfile.TemporaryDirectory() as flow_home:
            result = self.run_flow(flow_home, "finish:\n\ttrue\n")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("violations =", result.stdout)


if __name__ == "__main__":
    unittest.main()
