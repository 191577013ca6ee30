# ============================================================================
# test_flow_report.py : tests of the flow's slack and violation reader
# ============================================================================
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "flow")
SCRIPT = os.path.join(HERE, "..", "flow", "flow_report.py")
sys.path.insert(0, os.path.join(HERE, "..", "flow"))
import flow_report  # noqa: E402

RUN = os.path.join("sky130hd", "docslice_ctrl", "base")

# the report each run file is made from; None is an empty file
GOOD_RUN = {
    ("reports", "6_corners.rpt"): "corners_slow_first.rpt",
    ("logs", "6_report.json"): "report_metrics.json",
    ("results", "6_final.sdc"): "final_derate.sdc",
    ("reports", "5_route_drc.rpt"): "route_drc_three.rpt",
    ("logs", "5_2_route.json"): "route_metrics_three.json",
    ("reports", "drt_antennas.log"): "antenna_two_nets.log",
    ("logs", "5_2_route.log"): "route_log_two.log",
    ("reports", "6_drc.lyrdb"): "drc_two_items.lyrdb",
}
CLEAN_RUN = dict(GOOD_RUN)
CLEAN_RUN.update({
    ("reports", "5_route_drc.rpt"): None,
    ("logs", "5_2_route.json"): "route_metrics_clean.json",
    ("reports", "drt_antennas.log"): None,
    ("logs", "5_2_route.log"): "route_log_clean.log",
    ("reports", "6_drc.lyrdb"): "drc_clean.lyrdb",
})


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def build_run(folder, files):
    for (kind, name), source in files.items():
        target = os.path.join(folder, kind, RUN)
        os.makedirs(target, exist_ok=True)
        if source is None:
            open(os.path.join(target, name), "w").close()
        else:
            shutil.copy(os.path.join(CASES, source), os.path.join(target, name))


def run(files):
    with tempfile.TemporaryDirectory() as folder:
        build_run(folder, files)
        out = subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)
    return out.returncode, out.stdout.splitlines(), out.stderr.splitlines()


class CornerSlack(unittest.TestCase):
    def test_known_answer(self):
        slacks = flow_report.corner_slacks(case("corners_slow_first.rpt"))
        self.assertEqual(slacks["slow"], {"max": 31.25, "min": 0.4117})
        self.assertEqual(slacks["fast"], {"max": 38.4214, "min": 0.1548})

    def test_worst_in_both_orders(self):
        # slow listed first: worst setup first, worst hold second; and swapped
        for name in ("corners_slow_first.rpt", "corners_fast_first.rpt"):
            slacks = flow_report.corner_slacks(case(name))
            self.assertEqual(flow_report.worst(slacks, "max"), 31.25, name)
            self.assertEqual(flow_report.worst(slacks, "min"), 0.1548, name)

    def test_negative_slack_keeps_sign(self):
        slacks = flow_report.corner_slacks(case("corners_negative.rpt"))
        self.assertEqual(flow_report.worst(slacks, "max"), -0.25)
        self.assertEqual(flow_report.worst(slacks, "min"), -0.012)

    def test_missing_corner_fails(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.corner_slacks(case("corners_missing_fast.rpt"))

    def test_garbled_fails(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.corner_slacks(case("corners_garbled.rpt"))

    def test_infinite_slack_fails(self):
        text = case("corners_slow_first.rpt").replace("38.4214", "INF")
        with self.assertRaises(flow_report.ReportError):
            flow_report.corner_slacks(text)

    def test_metrics_must_agree(self):
        flow_report.check_metrics({"finish__timing__setup__ws": 31.2503,
                                   "finish__timing__hold__ws": 0.1548}, 31.25, 0.1548)
        with self.assertRaises(flow_report.ReportError):
            flow_report.check_metrics({"finish__timing__setup__ws": 31.25,
                                       "finish__timing__hold__ws": 0.4117}, 31.25, 0.1548)

    def test_derate(self):
        flow_report.check_derate(case("final_derate.sdc"))
        with self.assertRaises(flow_report.ReportError):
            flow_report.check_derate(case("final_no_derate.sdc"))
        with self.assertRaises(flow_report.ReportError):
            flow_report.check_derate(case("final_derate.sdc").replace("-late 1.0500", "-late 1.1000"))
        with self.assertRaises(flow_report.ReportError):
            flow_report.check_derate(case("final_derate.sdc").replace(
                "set_timing_derate -early", "set_timing_derate -cell_delay -early"))


class Violations(unittest.TestCase):
    def test_route_known_answer(self):
        self.assertEqual(flow_report.route_violations(case("route_drc_three.rpt")), 3)
        self.assertEqual(flow_report.route_violations(""), 0)

    def test_route_garbled_fails(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.route_violations(case("route_drc_garbled.rpt"))

    def test_antenna_counts_nets(self):
        self.assertEqual(flow_report.antenna_violations(case("antenna_two_nets.log")), 2)
        self.assertEqual(flow_report.antenna_violations(""), 0)

    def test_antenna_garbled_fails(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.antenna_violations(case("antenna_garbled.log"))

    def test_antenna_log_takes_last_check(self):
        self.assertEqual(flow_report.logged_antenna_nets(case("route_log_two.log")), 2)
        with self.assertRaises(flow_report.ReportError):
            flow_report.logged_antenna_nets("[INFO DRT-0199]   Number of violations = 0.\n")

    def test_drc_items(self):
        self.assertEqual(flow_report.drc_items(case("drc_two_items.lyrdb")), 2)
        self.assertEqual(flow_report.drc_items(case("drc_clean.lyrdb")), 0)

    def test_drc_garbled_fails(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.drc_items(case("drc_garbled.lyrdb"))


class WholeRun(unittest.TestCase):
    def test_known_answer(self):
        code, out, err = run(GOOD_RUN)
        self.assertEqual(code, 0, err)
        # 3 routing + 2 antenna nets + 2 DRC items
        self.assertEqual(out, ["setup_slack_ns = 31.2500", "hold_slack_ns = 0.1548",
                               "violations = 7"])

    def test_clean_run(self):
        code, out, err = run(CLEAN_RUN)
        self.assertEqual(code, 0, err)
        self.assertEqual(out[2], "violations = 0")

    def assertFails(self, files):
        code, out, err = run(files)
        self.assertNotEqual(code, 0)
        self.assertEqual(out, [])
        self.assertEqual(len(err), 1, err)
        self.assertTrue(err[0].startswith("flow_report: "), err)

    def test_missing_report_fails(self):
        for key in GOOD_RUN:
            files = {k: v for k, v in GOOD_RUN.items() if k != key}
            with self.subTest(missing=key[1]):
                self.assertFails(files)

    def test_garbled_report_fails(self):
        for key, name in ((("reports", "6_corners.rpt"), "corners_garbled.rpt"),
                          (("reports", "6_drc.lyrdb"), "drc_garbled.lyrdb"),
                          (("reports", "5_route_drc.rpt"), "route_drc_garbled.rpt"),
                          (("reports", "drt_antennas.log"), "antenna_garbled.log"),
                          (("logs", "6_report.json"), "drc_two_items.lyrdb")):
            with self.subTest(garbled=key[1]):
                self.assertFails({**GOOD_RUN, key: name})

    def test_counts_that_disagree_fail(self):
        for key, name in ((("logs", "5_2_route.json"), "route_metrics_clean.json"),
                          (("logs", "5_2_route.log"), "route_log_clean.log"),
                          (("logs", "6_report.json"), "report_metrics_other_hold.json"),
                          (("results", "6_final.sdc"), "final_no_derate.sdc")):
            with self.subTest(disagree=key[1]):
                self.assertFails({**GOOD_RUN, key: name})


if __name__ == "__main__":
    unittest.main()
