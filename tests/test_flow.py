import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


SLOW = case("flow_sta_slow.log")
FAST = case("flow_sta_fast.log")


class RouteTest(unittest.TestCase):
    def test_last_pass_counts(self):
        self.assertEqual(flow.route_violations(case("flow_route_cut.log")), 1)

    def test_garbled_count(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations(case("flow_route_garbled.log"))

    def test_missing_count(self):
        with self.assertRaises(flow.FlowError):
            flow.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n")


class TimingTest(unittest.TestCase):
    def test_known_corners(self):
        self.assertEqual(flow.worst_slack(SLOW, "max"), 0.6101)
        self.assertEqual(flow.worst_slack(SLOW, "min"), 0.2171)
        self.assertEqual(flow.worst_slack(SLOW, "recovery"), 22.7027)
        self.assertEqual(flow.worst_slack(SLOW, "removal"), 0.4508)
        self.assertEqual(flow.worst_slack(FAST, "max"), 1.6621)
        self.assertEqual(flow.worst_slack(FAST, "min"), 0.0729)
        self.assertEqual(flow.worst_slack(FAST, "recovery"), 23.9793)
        self.assertEqual(flow.worst_slack(FAST, "removal"), 0.1446)

    def test_worst_of_both_orders(self):
        # setup and recovery are worst at slow, hold and removal at fast
        for logs in ({"slow": SLOW, "fast": FAST}, {"fast": FAST, "slow": SLOW}):
            values = flow.figures(case("flow_route_cut.log"), logs)
            self.assertEqual(values["setup_slack_ns"], 0.6101)
            self.assertEqual(values["hold_slack_ns"], 0.0729)
            self.assertEqual(values["recovery_slack_ns"], 22.7027)
            self.assertEqual(values["removal_slack_ns"], 0.1446)

    def test_negative_slack(self):
        log = SLOW.replace("worst slack max 0.6101", "worst slack max -0.0125")
        self.assertEqual(flow.worst_slack(log, "max"), -0.0125)
        log = FAST.replace("worst slack removal 0.1446", "worst slack removal -0.0310")
        self.assertEqual(flow.figures(case("flow_route_cut.log"),
                                      {"slow": SLOW, "fast": log})["removal_slack_ns"], -0.031)

    def test_unreadable_slack(self):
        for text in ("worst slack max INF", "worst slack max", "worst slack max 0.1 ns"):
            with self.subTest(text=text), self.assertRaises(flow.FlowError):
                flow.worst_slack(SLOW.replace("worst slack max 0.6101", text), "max")

    def test_repeated_slack(self):
        with self.assertRaises(flow.FlowError):
            flow.worst_slack(SLOW + "worst slack max 0.2000\n", "max")

    def test_missing_reset_check(self):
        # a timing log without the synchronised reset's checks, as before the synchroniser
        log = SLOW.replace("worst slack removal 0.4508\n", "")
        with self.assertRaises(flow.FlowError):
            flow.worst_slack(log, "removal")
        with self.assertRaises(flow.FlowError):
            flow.figures(case("flow_route_cut.log"), {"slow": log, "fast": FAST})

    def test_cut_log(self):
        log = case("flow_sta_cut.log")
        with self.assertRaises(flow.FlowError):
            flow.worst_slack(log, "max")
        with self.assertRaises(flow.FlowError):
            flow.cell_usage(log)
        with self.assertRaises(flow.FlowError):
            flow.figures(case("flow_route_cut.log"), {"slow": log, "fast": FAST})

    def test_no_corner(self):
        with self.assertRaises(flow.FlowError):
            flow.figures(case("flow_route_cut.log"), {})


class ClockTest(unittest.TestCase):
    def test_osc_clock(self):
        self.assertEqual(flow.clock_period(SLOW, "osc_clk"), 2.5)
        self.assertEqual(flow.clock_period(SLOW, "clk_ref"), 25.0)
        values = flow.figures(case("flow_route_cut.log"), {"slow": SLOW, "fast": FAST})
        self.assertAlmostEqual(values["osc_clock_mhz"], 400.0, places=9)

    def test_clock_by_name_not_row(self):
        swapped = ("Clock                   Period          Waveform\n"
                   "----------------------------------------------------\n"
                   "clk_ref                  25.00        0.00     12.50\n"
                   "osc_clk                   2.00        0.00      1.00\n")
        self.assertEqual(flow.clock_period(swapped, "osc_clk"), 2.0)

    def test_missing_clock(self):
        text = SLOW.replace("osc_clk                   2.50        0.00      1.25\n", "")
        with self.assertRaises(flow.FlowError):
            flow.clock_period(text, "osc_clk")
        with self.assertRaises(flow.FlowError):
            flow.clock_period("worst slack max 0.5453\n", "osc_clk")

    def test_garbled_clock(self):
        text = SLOW.replace("osc_clk                   2.50", "osc_clk                   2.5O")
        with self.assertRaises(flow.FlowError):
            flow.clock_period(text, "osc_clk")

    def test_corners_disagree(self):
        fast = FAST.replace("osc_clk                   2.50", "osc_clk                   5.00")
        with self.assertRaises(flow.FlowError):
            flow.figures(case("flow_route_cut.log"), {"slow": SLOW, "fast": fast})


class CellTest(unittest.TestCase):
    def test_fill_left_out(self):
        count, area = flow.cell_usage(SLOW)
        self.assertEqual(count, 9363 - 7873)
        self.assertAlmostEqual(area, 45316.45 - 27778.46, places=6)

    def test_garbled_row(self):
        text = SLOW.replace("  Inverter                                204    1126.74",
                            "  Inverter                                204")
        with self.assertRaises(flow.FlowError):
            flow.cell_usage(text)


if __name__ == "__main__":
    unittest.main()
