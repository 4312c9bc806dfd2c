import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


class WorstSlack(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(flow.worst_slack(case("flow_setup_slow.rpt"), "max"), 57.4295)
        self.assertAlmostEqual(flow.worst_slack(case("flow_hold_fast.rpt"), "min"), 0.2135)

    def test_violated(self):
        self.assertAlmostEqual(flow.worst_slack(case("flow_hold_violated.rpt"), "min"), -0.0420)

    def test_wrong_path_type(self):
        with self.assertRaises(flow.FlowFailed):
            flow.worst_slack(case("flow_setup_slow.rpt"), "min")

    def test_garbled(self):
        with self.assertRaises(flow.FlowFailed):
            flow.worst_slack(case("flow_setup_garbled.rpt"), "max")

    def test_cut_short(self):
        with self.assertRaises(flow.FlowFailed):
            flow.worst_slack(case("flow_setup_cut.rpt"), "max")

    def test_no_paths(self):
        with self.assertRaises(flow.FlowFailed):
            flow.worst_slack(case("flow_no_paths.rpt"), "max")


class Violations(unittest.TestCase):
    def test_markers(self):
        self.assertEqual(flow.drc_markers(case("flow_drc_three.rpt")), 3)

    def test_clean(self):
        self.assertEqual(flow.drc_markers(""), 0)

    def test_garbled(self):
        with self.assertRaises(flow.FlowFailed):
            flow.drc_markers(case("flow_drc_garbled.rpt"))

    def test_cut_short(self):
        with self.assertRaises(flow.FlowFailed):
            flow.drc_markers("\n".join(case("flow_drc_three.rpt").splitlines()[:5]))

    def test_last_route_count(self):
        self.assertEqual(flow.last_count(flow.ROUTE_COUNT, case("flow_route_three.log"), "route"), 3)
        self.assertEqual(flow.last_count(flow.ROUTE_COUNT, case("flow_route_clean.log"), "route"), 0)

    def test_antenna_nets(self):
        self.assertEqual(flow.last_count(flow.ANTENNA_NETS, case("flow_measure_antenna.log"), "antenna"), 2)

    def test_missing_count(self):
        with self.assertRaises(flow.FlowFailed):
            flow.last_count(flow.ANTENNA_NETS, case("flow_route_clean.log"), "antenna")


class Figures(unittest.TestCase):
    def reports(self, corners):
        setup = [case(f"flow_setup_{corner}.rpt") for corner in corners]
        hold = [case(f"flow_hold_{corner}.rpt") for corner in corners]
        return setup, hold

    def test_worst_corner_either_order(self):
        # setup is worst at the slow corner, hold at the fast one
        for corners in (("slow", "fast"), ("fast", "slow")):
            setup, hold = self.reports(corners)
            figures = flow.figures(setup, hold, "", case("flow_route_clean.log"), case("flow_measure_clean.log"))
            self.assertAlmostEqual(figures[0], 57.4295)
            self.assertAlmostEqual(figures[1], 0.2135)
            self.assertEqual(figures[2], 0)

    def test_violations_add_up(self):
        setup, hold = self.reports(("slow", "fast"))
        figures = flow.figures(setup, hold, case("flow_drc_three.rpt"), case("flow_route_three.log"),
                               case("flow_measure_antenna.log"))
        self.assertEqual(figures[2], 5)

    def test_empty_drc_report_against_route_log(self):
        setup, hold = self.reports(("slow", "fast"))
        with self.assertRaises(flow.FlowFailed):
            flow.figures(setup, hold, "", case("flow_route_three.log"), case("flow_measure_clean.log"))

    def test_missing_corner_report(self):
        with self.assertRaises(flow.FlowFailed):
            flow.read(CASES / "flow_setup_typical.rpt")

    def test_garbled_corner(self):
        setup, hold = self.reports(("slow", "fast"))
        setup[1] = case("flow_setup_garbled.rpt")
        with self.assertRaises(flow.FlowFailed):
            flow.figures(setup, hold, "", case("flow_route_clean.log"), case("flow_measure_clean.log"))


if __name__ == "__main__":
    unittest.main()
