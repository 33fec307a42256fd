import os
import shutil
import tempfile
import unittest

from measure import flow
from measure.wrdata import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class Slack(unittest.TestCase):
    def test_worst_over_corners(self):
        setup, hold = flow.worst_slacks(case("flow_slack.rpt"))
        self.assertEqual(setup, 249797.7182)
        self.assertEqual(hold, 0.1238)

    def test_negative_slack_at_the_second_corner(self):
        setup, hold = flow.worst_slacks(case("flow_slack_negative.rpt"))
        self.assertEqual(setup, 249797.7182)
        self.assertEqual(hold, -0.0875)

    def test_corner_order_does_not_matter(self):
        lines = case("flow_slack_negative.rpt").splitlines()
        self.assertEqual(flow.worst_slacks("\n".join(reversed(lines))), (249797.7182, -0.0875))

    def test_garbled_report_fails(self):
        with self.assertRaises(MeasureError):
            flow.worst_slacks(case("flow_slack_garbled.rpt"))
        with self.assertRaises(MeasureError):
            flow.worst_slacks("slow setup 1.0\nslow hold abc\nfast setup 1.0\nfast hold 1.0\n")

    def test_missing_corner_fails(self):
        with self.assertRaises(MeasureError):
            flow.worst_slacks(case("flow_slack_one_corner.rpt"))
        with self.assertRaises(MeasureError):
            flow.worst_slacks("")

    def test_untimed_corner_fails(self):
        with self.assertRaises(MeasureError):
            flow.worst_slacks(case("flow_slack_untimed.rpt"))

    def test_repeated_line_fails(self):
        with self.assertRaises(MeasureError):
            flow.worst_slacks(case("flow_slack.rpt") + "fast hold 5.0\n")


class Violations(unittest.TestCase):
    def test_last_router_count(self):
        self.assertEqual(flow.route_violations(case("flow_route.log")), 3)

    def test_last_antenna_check(self):
        self.assertEqual(flow.antenna_violations(case("flow_route.log")), 2)

    def test_unfinished_route_fails(self):
        with self.assertRaises(MeasureError):
            flow.route_violations(case("flow_route_unfinished.log"))

    def test_missing_antenna_check_fails(self):
        with self.assertRaises(MeasureError):
            flow.antenna_violations(case("flow_route_no_antenna.log"))

    def test_empty_log_fails(self):
        with self.assertRaises(MeasureError):
            flow.route_violations("")


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def place(self, name, target):
        shutil.copy(os.path.join(CASES, name), os.path.join(self.folder, target))

    def test_figures_from_both_files(self):
        self.place("flow_slack_negative.rpt", "6_corner_slack.rpt")
        self.place("flow_route.log", "5_2_route.log")
        found = flow.figures(self.folder, self.folder)
        self.assertEqual(found, {"setup_slack_ns": 249797.7182, "hold_slack_ns": -0.0875, "violations": 5})

    def test_missing_slack_report_fails(self):
        self.place("flow_route.log", "5_2_route.log")
        with self.assertRaises(MeasureError):
            flow.figures(self.folder, self.folder)

    def test_missing_route_log_fails(self):
        self.place("flow_slack.rpt", "6_corner_slack.rpt")
        with self.assertRaises(MeasureError):
            flow.figures(self.folder, self.folder)


if __name__ == "__main__":
    unittest.main()
