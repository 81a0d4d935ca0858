import contextlib
import io
import os
import shutil
import subprocess
import tempfile
import unittest
from unittest import mock

from dunpac import flow
from dunpac.flow import ReportError

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class RouteTest(unittest.TestCase):
    def test_markers_counted(self):
        self.assertEqual(flow.drc_markers(case("drc_three.rpt")), 3)

    def test_empty_report_has_no_marker(self):
        self.assertEqual(flow.drc_markers(""), 0)

    def test_report_and_router_agree(self):
        self.assertEqual(flow.route_violations(case("drc_three.rpt"), case("route_three.json")), 3)
        self.assertEqual(flow.route_violations("", case("route_clean.json")), 0)

    def test_report_and_router_disagree(self):
        with self.assertRaises(ReportError):
            flow.route_violations("", case("route_three.json"))
        with self.assertRaises(ReportError):
            flow.route_violations(case("drc_three.rpt"), case("route_clean.json"))

    def test_garbled_or_truncated_report(self):
        for name in ("drc_garbled.rpt", "drc_truncated.rpt"):
            with self.subTest(name), self.assertRaises(ReportError):
                flow.drc_markers(case(name))

    def test_metrics_without_final_count(self):
        for text in (case("route_no_count.json"), "{\"detailedroute__route__drc_errors\": ", ""):
            with self.subTest(text), self.assertRaises(ReportError):
                flow.route_violations("", text)

    def test_design_size(self):
        self.assertEqual(flow.design_size(case("final_metrics.json")), (156, 2977.43))
        with self.assertRaises(ReportError):
            flow.design_size(case("route_clean.json"))


class SlackTest(unittest.TestCase):
    def test_known_values(self):
        self.assertEqual(flow.read_slacks(case("sta_hold_worse.txt")), {"setup": 16.145, "hold": 0.2608})

    def test_worst_in_both_orders(self):
        self.assertEqual(flow.worst_slack(flow.read_slacks(case("sta_hold_worse.txt"))), 0.2608)
        self.assertEqual(flow.worst_slack(flow.read_slacks(case("sta_setup_worse.txt"))), -0.42)

    def test_garbled_missing_or_untimed(self):
        for name in ("sta_garbled.txt", "sta_no_hold.txt", "sta_untimed.txt"):
            with self.subTest(name), self.assertRaises(ReportError):
                flow.read_slacks(case(name))
        with self.assertRaises(ReportError):
            flow.read_slacks("setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 1.0\n")

    def test_missing_report(self):
        with self.assertRaises(ReportError):
            flow.read_text(os.path.join(CASES, "sta_absent.txt"))

    def test_constraints(self):
        flow.constraints_clean("\n")
        with self.assertRaises(ReportError):
            flow.constraints_clean(case("check_unconstrained.txt"))

    def test_parasitics(self):
        netlist = case("netlist.v")
        flow.parasitics_complete(case("parasitics_dummy_loads.txt"), netlist)
        for name in ("parasitics_missing_net.txt", "parasitics_partial.txt"):
            with self.subTest(name), self.assertRaises(ReportError):
                flow.parasitics_complete(case(name), netlist)
        with self.assertRaises(ReportError):
            flow.parasitics_complete("", netlist)


class BenchTest(unittest.TestCase):
    def setUp(self):
        self.work = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.work)

    def bench(self, status):
        done = subprocess.CompletedProcess([], status)
        errors = io.StringIO()
        with mock.patch.dict(os.environ, {"FLOW_HOME": self.work}), \
                mock.patch.object(flow.subprocess, "run", return_value=done), \
                contextlib.redirect_stdout(io.StringIO()) as output, contextlib.redirect_stderr(errors):
            code = flow.main(["--work", self.work])
        return code, output.getvalue(), errors.getvalue()

    def test_failed_flow(self):
        code, output, errors = self.bench(2)
        self.assertEqual(code, 1)
        self.assertEqual(output, "")
        self.assertIn("exit 2", errors)

    def test_flow_without_reports(self):
        code, output, errors = self.bench(0)
        self.assertEqual(code, 1)
        self.assertEqual(output, "")
        self.assertIn("5_route_drc.rpt", errors)

    def test_flow_starts_from_nothing(self):
        stale = os.path.join(self.work, "results", flow.DESIGN, "6_final.v")
        os.makedirs(os.path.dirname(stale))
        open(stale, "w").close()
        done = subprocess.CompletedProcess([], 0)
        with mock.patch.object(flow.subprocess, "run", return_value=done) as make:
            results = flow.stock_flow(flow.Path(self.work), 2, {"FLOW_HOME": self.work})
        self.assertFalse(os.path.exists(stale))
        self.assertEqual(str(results), os.path.join(self.work, "results", flow.DESIGN))
        self.assertIn(f"WORK_HOME={self.work}", make.call_args[0][0])

    def test_make_flags_are_not_passed_on(self):
        with mock.patch.dict(os.environ, {"FLOW_HOME": self.work, "MAKEFLAGS": "-j8"}):
            self.assertNotIn("MAKEFLAGS", flow.flow_environment())


if __name__ == "__main__":
    unittest.main()
