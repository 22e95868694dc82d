"""Tests of the flow bench's report reading and worst-of pick (flow/seq_flow.py), on report text in
the tools' own formats (excerpts of a real run, numbers changed where a test needs it): no flow runs
here."""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import seq_flow  # noqa: E402
from seq_flow import ReadError  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 41 violations.
    elapsed time = 00:00:04, memory = 212.63 (MB).
[INFO DRT-0199]   Number of violations = 41.
Viol/Layer      Metal1   Metal2
Short               12       29
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 29.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0195] Start 3rd guides tiles iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0180] Post processing.
[INFO GRT-0012] Found 7 antenna violations.
[INFO ANT-0002] Found 6 net violations.
[INFO ANT-0001] Found 9 pin violations.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found 4 pin violations.
Design area 2780 um^2 29% utilization.
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net:net17 net:net44
\tbbox = (90.1350, 51.0950) - (90.3450, 51.3850) on Layer Metal1
violation type: Metal Spacing
\tsrcs: net:net41
\tbbox = (89.3850, 51.0950) - (89.5200, 51.3850) on Layer Metal1
violation type: Min Area
\tsrcs: net:_076_
\tbbox = (90.6150, 51.0950) - (90.8250, 51.3850) on Layer Metal1
"""

STA_LOG = """\
unannotated driven nets: {unannotated}
worst slack max {setup}
worst slack min {hold}
Startpoint: mask_q[0]$_DFFE_PN0P_
            (rising edge-triggered flip-flop clocked by TCLK)
Endpoint: EN3 (output port)
Path Group: path delay
Path Type: max
           18.063   slack (MET)
"""


def sta_log(setup="18.0275", hold="0.1295", unannotated="0"):
    return STA_LOG.format(setup=setup, hold=hold, unannotated=unannotated)


class Router(unittest.TestCase):
    def test_last_iteration_counts(self):
        self.assertEqual(seq_flow.router_violations(ROUTE_LOG.format(last=0, antenna=0)), 0)
        self.assertEqual(seq_flow.router_violations(ROUTE_LOG.format(last=3, antenna=0)), 3)

    def test_no_count_fails(self):
        with self.assertRaises(ReadError):
            seq_flow.router_violations("[INFO DRT-0180] Post processing.\n")
        with self.assertRaises(ReadError):
            seq_flow.router_violations("")


class Antenna(unittest.TestCase):
    def test_last_check_counts_nets(self):
        # The last ANT-0002 line, not the global router's GRT-0012 nor the pins of ANT-0001.
        self.assertEqual(seq_flow.antenna_nets(ROUTE_LOG.format(last=0, antenna=2)), 2)
        self.assertEqual(seq_flow.antenna_nets(ROUTE_LOG.format(last=0, antenna=0)), 0)

    def test_no_check_fails(self):
        with self.assertRaises(ReadError):
            seq_flow.antenna_nets("[INFO GRT-0012] Found 0 antenna violations.\n")
        with self.assertRaises(ReadError):
            seq_flow.antenna_nets("[INFO ANT-0002] Found some net violations.\n")


class DrcReport(unittest.TestCase):
    def test_entries_counted(self):
        self.assertEqual(seq_flow.drc_report_violations(DRC_REPORT), 3)
        self.assertEqual(seq_flow.drc_report_violations(DRC_REPORT * 2), 6)

    def test_empty_report_is_clean(self):
        self.assertEqual(seq_flow.drc_report_violations(""), 0)

    def test_garbled_report_fails(self):
        with self.assertRaises(ReadError):
            seq_flow.drc_report_violations(DRC_REPORT + "Segmentation fault\n")
        with self.assertRaises(ReadError):
            seq_flow.drc_report_violations("violation count: 2\n")


class CornerSlacks(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(seq_flow.corner_slacks(sta_log()), (18.0275, 0.1295))

    def test_signs_kept(self):
        self.assertEqual(seq_flow.corner_slacks(sta_log(setup="-1.5", hold="-0.0031")),
                         (-1.5, -0.0031))

    def test_missing_figure_fails(self):
        for line in ("worst slack max", "worst slack min", "unannotated driven nets"):
            text = "".join(l for l in sta_log().splitlines(True) if not l.startswith(line))
            with self.subTest(line=line), self.assertRaises(ReadError):
                seq_flow.corner_slacks(text)

    def test_garbled_or_untimed_fails(self):
        for setup in ("INF", "-INF", "nan", "18.02.75", "", "18.0275 ns"):
            with self.subTest(setup=setup), self.assertRaises(ReadError):
                seq_flow.corner_slacks(sta_log(setup=setup))

    def test_twice_reported_fails(self):
        with self.assertRaises(ReadError):
            seq_flow.corner_slacks(sta_log() + "worst slack min 0.5\n")

    def test_unannotated_net_fails(self):
        with self.assertRaises(ReadError):
            seq_flow.corner_slacks(sta_log(unannotated="1"))

    def test_empty_log_fails(self):
        with self.assertRaises(ReadError):
            seq_flow.corner_slacks("")


class WorstOf(unittest.TestCase):
    def test_unequal_both_orders(self):
        self.assertEqual(seq_flow.worst({"slow": 0.3754, "fast": 0.1295}), ("fast", 0.1295))
        self.assertEqual(seq_flow.worst({"fast": 0.1295, "slow": 0.3754}), ("fast", 0.1295))
        self.assertEqual(seq_flow.worst({"slow": 18.0275, "fast": 19.1795}), ("slow", 18.0275))
        self.assertEqual(seq_flow.worst({"fast": 19.1795, "slow": 18.0275}), ("slow", 18.0275))

    def test_negative_is_worse(self):
        self.assertEqual(seq_flow.worst({"slow": -0.2, "fast": 0.1}), ("slow", -0.2))
        self.assertEqual(seq_flow.worst({"slow": 0.1, "fast": -0.2}), ("fast", -0.2))
        self.assertEqual(seq_flow.worst({"slow": -0.2, "fast": -0.4}), ("fast", -0.4))

    def test_nothing_timed_fails(self):
        with self.assertRaises(ReadError):
            seq_flow.worst({})

    def test_route_violations_larger_of_each_pair(self):
        self.assertEqual(seq_flow.route_violations(0, 0, 0, 0), 0)
        self.assertEqual(seq_flow.route_violations(3, 1, 0, 0), 3)
        self.assertEqual(seq_flow.route_violations(1, 3, 0, 0), 3)
        self.assertEqual(seq_flow.route_violations(0, 0, 2, 5), 5)
        self.assertEqual(seq_flow.route_violations(0, 0, 5, 2), 5)
        self.assertEqual(seq_flow.route_violations(2, 1, 1, 4), 6)

    def test_figure_lines(self):
        lines = seq_flow.figure_lines(0, {"slow": 18.0275, "fast": 19.1795},
                                      {"slow": 0.3754, "fast": 0.1295})
        self.assertEqual(lines, ["info: worst setup at slow, worst hold at fast",
                                 "route_violations = 0",
                                 "setup_slack_ns = 18.0275",
                                 "hold_slack_ns = 0.1295"])
        lines = seq_flow.figure_lines(4, {"fast": -0.25, "slow": 1.5}, {"fast": 0.2, "slow": -0.01})
        self.assertEqual(lines[1:], ["route_violations = 4", "setup_slack_ns = -0.2500",
                                     "hold_slack_ns = -0.0100"])


if __name__ == "__main__":
    unittest.main()
