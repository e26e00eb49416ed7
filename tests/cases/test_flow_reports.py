"""Tests of the reader of the OpenROAD flow's reports (flow/reports.py)"""

import contextlib
import importlib.util
import io
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
INPUTS = os.path.join(ROOT, "tests", "cases", "flow_reports")

specification = importlib.util.spec_from_file_location("flow_reports", os.path.join(ROOT, "flow", "reports.py"))
reports = importlib.util.module_from_spec(specification)
specification.loader.exec_module(reports)

# where the flow leaves each report under its work folder
PLACES = {
    "5_route_drc.rpt": "reports",
    "6_drc.lyrdb": "reports",
    "5_2_route.json": "logs",
    "6_report.json": "logs",
    "6_report.log": "logs",
    "6_final.sdc": "results",
}


class FlowReports(unittest.TestCase):

    def setUp(self):
        self.work = tempfile.mkdtemp()
        for name, kind in PLACES.items():
            folder = os.path.join(self.work, kind, "sky130hd", "sevlume_cal", "base")
            os.makedirs(folder, exist_ok=True)
            shutil.copy(os.path.join(INPUTS, name), folder)

    def tearDown(self):
        shutil.rmtree(self.work)

    def path(self, name):
        return os.path.join(self.work, PLACES[name], "sky130hd", "sevlume_cal", "base", name)

    def rewrite(self, name, old, new):
        with open(self.path(name), encoding="utf-8") as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(self.path(name), "w", encoding="utf-8") as handle:
            handle.write(text.replace(old, new))

    def restore(self, name):
        shutil.copy(os.path.join(INPUTS, name), self.path(name))

    def write(self, name, text):
        with open(self.path(name), "w", encoding="utf-8") as handle:
            handle.write(text)

    def run_main(self):
        output = io.StringIO()
        errors = io.StringIO()
        saved = sys.argv
        sys.argv = ["reports.py", self.work]
        try:
            with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
                status = reports.main()
        finally:
            sys.argv = saved
        return status, output.getvalue()

    # known reports
    def test_known_figures(self):
        figures = reports.read_figures(self.work)
        self.assertEqual(figures["route_drc"], 2)
        self.assertEqual(figures["antenna_nets"], 1)
        self.assertEqual(figures["layout_drc"], 3)
        self.assertEqual(figures["violations"], 6)
        self.assertAlmostEqual(figures["setup_slack_ns"], 7812.45, places=6)
        self.assertAlmostEqual(figures["hold_slack_ns"], -0.031, places=9)

    def test_printed_figures(self):
        status, output = self.run_main()
        self.assertEqual(status, 0)
        printed = dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))
        self.assertEqual(printed, {"violations": "6", "setup_slack_ns": "7812.45", "hold_slack_ns": "-0.031"})

    def test_clean_run_gives_zero(self):
        self.write("5_route_drc.rpt", "")
        self.rewrite("5_2_route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
        self.rewrite("5_2_route.json", '"detailedroute__antenna__violating__nets": 1',
                     '"detailedroute__antenna__violating__nets": 0')
        with open(self.path("6_drc.lyrdb"), encoding="utf-8") as handle:
            text = handle.read()
        self.write("6_drc.lyrdb", re.sub(r"<items>.*</items>", "<items>\n </items>", text, flags=re.DOTALL))
        figures = reports.read_figures(self.work)
        self.assertEqual(figures["violations"], 0)

    def test_hold_and_setup_not_swapped(self):
        self.rewrite("6_report.json", '"finish__timing__hold__ws": -0.031', '"finish__timing__hold__ws": 0.205')
        figures = reports.read_figures(self.work)
        self.assertAlmostEqual(figures["hold_slack_ns"], 0.205, places=9)
        self.assertAlmostEqual(figures["setup_slack_ns"], 7812.45, places=6)

    # missing reports
    def test_each_missing_report_fails(self):
        for name in PLACES:
            with self.subTest(report=name):
                os.remove(self.path(name))
                try:
                    with self.assertRaises(reports.ReportError):
                        reports.read_figures(self.work)
                    status, output = self.run_main()
                    self.assertEqual(status, 1)
                    self.assertNotIn(" = ", output)
                finally:
                    self.restore(name)

    # garbled reports
    def test_unparsed_route_drc_line_fails(self):
        self.rewrite("5_route_drc.rpt", "on Layer met2", "on Layer met2\n  2 violations left")
        with self.assertRaises(reports.ReportError):
            reports.read_figures(self.work)

    def test_router_count_against_its_report(self):
        self.rewrite("5_2_route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 1')
        with self.assertRaises(reports.ReportError):
            reports.read_figures(self.work)

    def test_garbled_klayout_database_fails(self):
        self.write("6_drc.lyrdb", "<report-database>\n <items>\n  <item>\n")
        with self.assertRaises(reports.ReportError):
            reports.read_figures(self.work)

    def test_klayout_database_without_items_fails(self):
        self.write("6_drc.lyrdb", "<report-database>\n <categories/>\n</report-database>\n")
        with self.assertRaises(reports.ReportError):
            reports.read_figures(self.work)

    def test_missing_or_text_slack_fails(self):
        for old, new in (('"finish__timing__hold__ws": -0.031', '"finish__timing__hold__wns": -0.031'),
                         ('"finish__timing__setup__ws": 7812.45', '"finish__timing__setup__ws": "7812.45"'),
                         ('"finish__timing__setup__ws": 7812.45', '"finish__timing__setup__ws": 7812.45,,')):
            with self.subTest(change=new):
                self.rewrite("6_report.json", old, new)
                try:
                    with self.assertRaises(reports.ReportError):
                        reports.read_figures(self.work)
                finally:
                    self.restore("6_report.json")

    def test_constraints_without_derate_or_clock_fail(self):
        for old, new in (("set_timing_derate -late 1.0500", "set_timing_derate -late 1.0000"),
                         ("set_timing_derate -early 0.9500\n", ""),
                         ("-period 10000.0000", "-period 20.0000")):
            with self.subTest(change=old):
                self.rewrite("6_final.sdc", old, new)
                try:
                    with self.assertRaises(reports.ReportError):
                        reports.read_figures(self.work)
                finally:
                    self.restore("6_final.sdc")

    def test_one_corner_only_fails(self):
        self.rewrite("6_report.log", "read_liberty -corner fast", "read_liberty")
        with self.assertRaises(reports.ReportError):
            reports.read_figures(self.work)


class FlowScript(unittest.TestCase):

    def test_wrong_flow_home_fails_without_figures(self):
        environment = dict(os.environ, FLOW_HOME=os.path.join(tempfile.gettempdir(), "nokit"))
        result = subprocess.run(["bash", "flow/run.sh"], cwd=ROOT, env=environment, capture_output=True,
                                text=True, timeout=60)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
