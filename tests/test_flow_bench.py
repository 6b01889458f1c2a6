"""Tests of the flow bench's report parsing."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


class WorstSlack(unittest.TestCase):
    def test_met_report(self):
        print("flow bench: slow-corner report with positive slack")
        text = case("flow_sta_met.log")
        self.assertEqual(flow.worst_slack(text, "max"), 16.3585)
        self.assertEqual(flow.worst_slack(text, "min"), 0.2764)
        flow.setup_clean(text)

    def test_violated_report_keeps_its_sign(self):
        print("flow bench: report with negative setup and hold slack")
        text = case("flow_sta_violated.log")
        self.assertEqual(flow.worst_slack(text, "max"), -0.6415)
        self.assertEqual(flow.worst_slack(text, "min"), -1.6150)

    def test_worse_of_two_reports_in_both_orders(self):
        print("flow bench: worse of two reports, both orders")
        met, violated = case("flow_sta_met.log"), case("flow_sta_violated.log")
        for text in [met + violated, violated + met]:
            self.assertEqual(flow.worst_slack(text, "max"), -0.6415)
            self.assertEqual(flow.worst_slack(text, "min"), -1.6150)

    def test_unconstrained_design_fails(self):
        print("flow bench: report with an unclocked register")
        text = case("flow_sta_unconstrained.log")
        self.assertEqual(flow.worst_slack(text, "max"), 29.9895)
        with self.assertRaises(flow.BenchError):
            flow.setup_clean(text)

    def test_unbounded_slack_fails(self):
        print("flow bench: report without constrained paths")
        with self.assertRaises(flow.BenchError):
            flow.worst_slack(case("flow_sta_unbounded.log"), "max")

    def test_truncated_report_fails(self):
        print("flow bench: report cut off in its last lines")
        text = case("flow_sta_truncated.log")
        for side in ["max", "min"]:
            with self.assertRaises(flow.BenchError):
                flow.worst_slack(text, side)

    def test_route_log_has_no_slack(self):
        print("flow bench: route log read as a timing report")
        with self.assertRaises(flow.BenchError):
            flow.worst_slack(case("flow_route.log"), "max")
        with self.assertRaises(flow.BenchError):
            flow.setup_clean(case("flow_route.log"))


class RouteViolations(unittest.TestCase):
    def test_finished_route(self):
        print("flow bench: route log that ends clean")
        self.assertEqual(flow.route_violations(case("flow_route.log")), 0)

    def test_stopped_route_gives_its_last_iteration(self):
        print("flow bench: route log stopped after three iterations")
        self.assertEqual(flow.route_violations(case("flow_route_stopped.log")), 71)

    def test_garbled_count_fails(self):
        print("flow bench: route log with a garbled last count")
        with self.assertRaises(flow.BenchError):
            flow.route_violations(case("flow_route_garbled.log"))

    def test_missing_count_fails(self):
        print("flow bench: timing report read as a route log")
        with self.assertRaises(flow.BenchError):
            flow.route_violations(case("flow_sta_met.log"))


if __name__ == "__main__":
    unittest.main()
