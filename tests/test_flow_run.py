import importlib.util
import os
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))

spec = importlib.util.spec_from_file_location("flow_run", os.path.join(HERE, "..", "flow", "run.py"))
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class WorstSlack(unittest.TestCase):
    def test_known_values(self):
        text = case("flow_timing.log")
        self.assertEqual(run.parse_worst_slack(text, "max"), 6.6099)
        self.assertEqual(run.parse_worst_slack(text, "min"), 0.3574)

    def test_negative_kept(self):
        text = "worst slack max -1.2500\nworst slack min -0.0310\n"
        self.assertEqual(run.parse_worst_slack(text, "max"), -1.25)
        self.assertEqual(run.parse_worst_slack(text, "min"), -0.031)

    def test_missing(self):
        text = case("flow_timing.log").replace("worst slack min 0.3574", "")
        with self.assertRaises(run.FlowError):
            run.parse_worst_slack(text, "min")

    def test_garbled(self):
        for value in ("abc", "nan", "1e+30", "-INF"):
            with self.subTest(value=value), self.assertRaises(run.FlowError):
                run.parse_worst_slack(f"worst slack max {value}\n", "max")

    def test_printed_twice(self):
        with self.assertRaises(run.FlowError):
            run.parse_worst_slack("worst slack max 1.0\nworst slack max 2.0\n", "max")


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(run.worst({"slow": -0.1, "fast": 0.2}), ("slow", -0.1))
        self.assertEqual(run.worst({"fast": 0.2, "slow": -0.1}), ("slow", -0.1))
        self.assertEqual(run.worst({"slow": 0.3, "fast": 0.1}), ("fast", 0.1))
        self.assertEqual(run.worst({"fast": 0.1, "slow": 0.3}), ("fast", 0.1))

    def test_empty(self):
        with self.assertRaises(run.FlowError):
            run.worst({})


class RouteViolations(unittest.TestCase):
    def test_known_count(self):
        self.assertEqual(run.parse_route_violations(case("route_drc.rpt"), case("route.log")), 3)

    def test_clean_route(self):
        log = case("route.log").replace("violations = 3.", "violations = 0.")
        self.assertEqual(run.parse_route_violations("", log), 0)

    def test_report_and_log_disagree(self):
        log = case("route.log").replace("violations = 3.", "violations = 0.")
        with self.assertRaises(run.FlowError):
            run.parse_route_violations(case("route_drc.rpt"), log)

    def test_log_without_count(self):
        with self.assertRaises(run.FlowError):
            run.parse_route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


if __name__ == "__main__":
    unittest.main()
