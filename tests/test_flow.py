import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import flow  # noqa: E402


def case(name):
    return os.path.join(HERE, "cases", name)


def log(name):
    with open(case(name)) as handle:
        return handle.read()


class DrcTest(unittest.TestCase):
    def test_clean(self):
        self.assertEqual(flow.drc_count(case("flow_drc_clean.rpt")), 0)

    def test_moved_flop(self):
        # check_drc on the routed block with one flip-flop moved by two sites
        self.assertEqual(flow.drc_count(case("flow_drc_moved_flop.rpt")), 12)

    def test_missing_or_garbled_fails(self):
        for name in ("flow_drc_none.rpt", "flow_drc_garbled.rpt", "flow_sta_slow.log"):
            with self.subTest(name=name), self.assertRaises(flow.ReportError):
                flow.drc_count(case(name))


class AntennaTest(unittest.TestCase):
    def test_count(self):
        self.assertEqual(flow.antenna_count(log("flow_check.log")), 0)

    def test_unfinished_or_missing_fails(self):
        text = log("flow_check.log")
        for broken in ("", text.replace("check done", ""), text.replace("antenna_nets = 0", "")):
            with self.subTest(text=broken[-40:]), self.assertRaises(flow.ReportError):
                flow.antenna_count(broken)


class SlackTest(unittest.TestCase):
    def test_slow_corner(self):
        self.assertEqual(flow.worst_slacks(log("flow_sta_slow.log")), (2.6594, 0.3390))

    def test_negative_setup(self):
        # UP arriving 0.5 ns before READY in place of 4 ns
        setup, hold = flow.worst_slacks(log("flow_sta_late_up.log"))
        self.assertEqual(setup, -0.8406)
        self.assertEqual(hold, 0.3390)

    def test_missing_or_garbled_fails(self):
        text = log("flow_sta_slow.log")
        broken = {
            "empty": "",
            "unfinished": text.replace("sta done", ""),
            "no hold": text.replace("worst slack min 0.3390", ""),
            "unconstrained": text.replace("worst slack max 2.6594", "worst slack max INF"),
            "garbled": text.replace("worst slack min 0.3390", "worst slack min 0.33.90"),
            "twice": text + "worst slack max 2.6594\nsta done\n",
        }
        for name, body in broken.items():
            with self.subTest(name=name), self.assertRaises(flow.ReportError):
                flow.worst_slacks(body)


if __name__ == "__main__":
    unittest.main()
