import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402


def timing_log(corner, setup, hold, clean="1", electrical="0"):
    return "\n".join([
        "Startpoint: done$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by CLK)",
        "                             23.558   slack (MET)",
        f"corner {corner}",
        f"constraints clean {clean}",
        f"electrical violations {electrical}",
        f"worst slack max {setup}",
        f"worst slack min {hold}",
        "",
    ])


def route_log(iterations=(15, 1, 0), antenna=0):
    lines = ["[INFO DRT-0194] Start detailed routing."]
    for count in iterations:
        lines.append(f"    Completing 100% with {count} violations.")
        lines.append(f"[INFO DRT-0199]   Number of violations = {count}.")
    lines += [
        "[INFO DRT-0198] Complete detail routing.",
        "[INFO GRT-0012] Found 0 antenna violations.",
        "[INFO ANT-0002] Found 5 net violations.",
        "[INFO ANT-0001] Found 5 pin violations.",
        f"[INFO ANT-0002] Found {antenna} net violations.",
        f"[INFO ANT-0001] Found {antenna} pin violations.",
        "",
    ]
    return "\n".join(lines)


class Timing(unittest.TestCase):
    def test_known_answer(self):
        result = flow_report.figures(timing_log("slow", "23.5579", "0.3887"),
                                timing_log("fast", "24.1064", "0.1040"), route_log())
        self.assertEqual(result["setup_slack_ns"], 23.5579)
        self.assertEqual(result["hold_slack_ns"], 0.104)
        self.assertEqual(result["route_violations"], 0)

    def test_worst_of_either_corner(self):
        first = flow_report.figures(timing_log("slow", "2.5", "0.4"), timing_log("fast", "3.0", "0.2"), route_log())
        second = flow_report.figures(timing_log("slow", "3.0", "0.2"), timing_log("fast", "2.5", "0.4"), route_log())
        for result in (first, second):
            self.assertEqual(result["setup_slack_ns"], 2.5)
            self.assertEqual(result["hold_slack_ns"], 0.2)

    def test_negative_slack_keeps_its_sign(self):
        setup, hold = flow_report.parse_timing(timing_log("slow", "-1.2500", "-0.0310"), "slow")
        self.assertEqual(setup, -1.25)
        self.assertEqual(hold, -0.031)

    def test_setup_and_hold_are_not_swapped(self):
        setup, hold = flow_report.parse_timing(timing_log("fast", "24.0", "0.1"), "fast")
        self.assertEqual((setup, hold), (24.0, 0.1))

    def test_unconstrained_slack_fails(self):
        for value in ("INF", "-INF", "nan", "1e30x", ""):
            with self.assertRaises(ReportError):
                flow_report.parse_timing(timing_log("slow", value, "0.2"), "slow")

    def test_unclean_constraints_fail(self):
        with self.assertRaises(ReportError):
            flow_report.parse_timing(timing_log("slow", "2.0", "0.2", clean="0"), "slow")

    def test_electrical_violations_fail(self):
        for count in ("2", "x"):
            with self.assertRaises(ReportError):
                flow_report.parse_timing(timing_log("fast", "2.0", "0.2", electrical=count), "fast")

    def test_wrong_corner_fails(self):
        with self.assertRaises(ReportError):
            flow_report.figures(timing_log("fast", "2.0", "0.2"), timing_log("fast", "2.0", "0.2"), route_log())

    def test_missing_or_repeated_line_fails(self):
        text = timing_log("slow", "2.0", "0.2")
        with self.assertRaises(ReportError):
            flow_report.parse_timing(text.replace("worst slack min 0.2\n", ""), "slow")
        with self.assertRaises(ReportError):
            flow_report.parse_timing(text + "worst slack max 1.0\n", "slow")
        with self.assertRaises(ReportError):
            flow_report.parse_timing("", "slow")


class Route(unittest.TestCase):
    def test_last_iteration_counts(self):
        self.assertEqual(flow_report.parse_route(route_log((15, 1, 0))), 0)
        self.assertEqual(flow_report.parse_route(route_log((0, 1, 3))), 3)

    def test_antenna_violations_add(self):
        self.assertEqual(flow_report.parse_route(route_log((4, 2), antenna=1)), 3)

    def test_unfinished_or_garbled_route_fails(self):
        with self.assertRaises(ReportError):
            flow_report.parse_route(route_log().replace("[INFO DRT-0198] Complete detail routing.", ""))
        with self.assertRaises(ReportError):
            flow_report.parse_route(route_log().replace("Number of violations = 0.", "Number of violations = none."))
        with self.assertRaises(ReportError):
            flow_report.parse_route(route_log().replace("ANT-0002", "ANT-0009"))


class Command(unittest.TestCase):
    def test_prints_figures_and_fails_on_a_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            paths = [os.path.join(folder, name) for name in ("slow.log", "fast.log", "route.log")]
            texts = [timing_log("slow", "20.0", "0.3"), timing_log("fast", "22.0", "0.1"), route_log()]
            for path, text in zip(paths, texts):
                with open(path, "w") as log:
                    log.write(text)
            self.assertEqual(flow_report.main(["flow_report.py"] + paths), 0)
            os.remove(paths[1])
            self.assertEqual(flow_report.main(["flow_report.py"] + paths), 1)


if __name__ == "__main__":
    unittest.main()
