"""Tests of the flow script's report reading"""
import json
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import run_flow  # noqa: E402

ROUTE = {"detailedroute__route__drc_errors__iter:0": 31, "detailedroute__route__drc_errors": 0}
FINAL = {
    "finish__timing__setup__ws": 29516.01,
    "finish__timing__hold__ws": 0.187035,
    "finish__design__instance__area__stdcell": 894.499,
    "finish__power__leakage__total": 2.66e-08,
}
PATHS = """\
==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
Corner: fast
Total                  9.99e-01   9.99e-01   9.99e-01   9.99e-01 100.0%
"""
POWER = """\
==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.43e-08   1.19e-10   2.21e-08   3.65e-08  58.3%
----------------------------------------------------------------
Total                  1.61e-08   2.24e-09   4.43e-08   6.27e-08 100.0%
                          25.7%       3.6%      70.7%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  2.47e-08   3.34e-09   2.66e-08   5.46e-08 100.0%
                          45.2%       6.1%      48.7%

==========================================================================
finish critical path delay
--------------------------------------------------------------------------
Total                  garbage after the section
"""


class FlowReport(unittest.TestCase):
    def setUp(self):
        self.temp = tempfile.TemporaryDirectory()
        self.work = self.temp.name
        tail = (run_flow.PLATFORM, run_flow.DESIGN, run_flow.VARIANT)
        self.logs = os.path.join(self.work, "logs", *tail)
        self.reports = os.path.join(self.work, "reports", *tail)
        os.makedirs(self.logs)
        os.makedirs(self.reports)
        self.write_json("5_2_route.json", ROUTE)
        self.write_json("6_report.json", FINAL)
        self.write_report(PATHS + POWER)

    def tearDown(self):
        self.temp.cleanup()

    def write_json(self, name, data):
        with open(os.path.join(self.logs, name), "w") as handle:
            json.dump(data, handle)

    def write_report(self, text):
        with open(os.path.join(self.reports, "6_finish.rpt"), "w") as handle:
            handle.write(text)

    def assertFails(self, words):
        with self.assertRaises(run_flow.FlowError) as caught:
            run_flow.collect(self.work)
        self.assertIn(words, str(caught.exception))
        print(f"  fails as expected: {caught.exception}")

    def test_known_answer(self):
        figures = dict(run_flow.collect(self.work))
        print(f"  figures: {figures}")
        self.assertEqual(set(figures), {
            "setup_slack_ns", "hold_slack_ns", "route_violations",
            "area_um2", "leakage_nw"})
        self.assertAlmostEqual(figures["setup_slack_ns"], 29516.01)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.187035)
        self.assertEqual(figures["route_violations"], 0)
        self.assertIsInstance(figures["route_violations"], int)
        self.assertAlmostEqual(figures["area_um2"], 894.499)
        # slow corner's table total, not the fast one's nor the last metric
        self.assertAlmostEqual(figures["leakage_nw"], 44.3)

    def test_violations_counted(self):
        self.write_json("5_2_route.json", dict(ROUTE, detailedroute__route__drc_errors=7))
        self.assertEqual(dict(run_flow.collect(self.work))["route_violations"], 7)

    def test_negative_slack_kept(self):
        self.write_json("6_report.json", dict(FINAL, finish__timing__hold__ws=-0.042))
        self.assertAlmostEqual(dict(run_flow.collect(self.work))["hold_slack_ns"], -0.042)

    def test_missing_report(self):
        os.remove(os.path.join(self.reports, "6_finish.rpt"))
        self.assertFails("6_finish.rpt is missing")

    def test_missing_metrics(self):
        os.remove(os.path.join(self.logs, "5_2_route.json"))
        self.assertFails("5_2_route.json is missing")

    def test_missing_metric(self):
        final = dict(FINAL)
        del final["finish__timing__hold__ws"]
        self.write_json("6_report.json", final)
        self.assertFails("finish__timing__hold__ws")

    def test_text_metric(self):
        self.write_json("6_report.json", dict(FINAL, finish__timing__setup__ws="N/A"))
        self.assertFails("finish__timing__setup__ws")

    def test_garbled_metrics(self):
        with open(os.path.join(self.logs, "6_report.json"), "w") as handle:
            handle.write('{"finish__timing__setup__ws": 29516.0,\n')
        self.assertFails("cannot be read")

    def test_garbled_power_line(self):
        self.write_report(PATHS + POWER.replace(
            "Total                  1.61e-08   2.24e-09   4.43e-08",
            "Total                  1.61e-08   2.24e-09   4.4#e-08"))
        self.assertFails("unparsed power line")

    def test_short_power_line(self):
        self.write_report(PATHS + POWER.replace(
            "Total                  2.47e-08   3.34e-09   2.66e-08   5.46e-08 100.0%",
            "Total                  2.47e-08   3.34e-09"))
        self.assertFails("unparsed power line")

    def test_missing_corner(self):
        self.write_report(PATHS + POWER.split("Corner: fast")[0])
        self.assertFails("no power table for corner fast")

    def test_missing_power_section(self):
        self.write_report(PATHS)
        self.assertFails("0 report_power sections")


class FlowScript(unittest.TestCase):
    def test_no_orfs(self):
        script = os.path.join(HERE, "..", "flow", "run_flow.py")
        with tempfile.TemporaryDirectory() as out:
            env = dict(os.environ, FLOW_HOME=os.path.join(out, "none"), SIGNOFF_DIR=out)
            result = subprocess.run([sys.executable, script], env=env, capture_output=True,
                                    text=True, timeout=60)
        print(f"  exit {result.returncode}: {result.stderr.strip()}")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1)
        self.assertIn("no ORFS Makefile", result.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
