import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from flow import FlowError, corner_slacks, figures, derate_pct, die_area_um2, power_uw, route_violations  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


class RouteViolations(unittest.TestCase):
    def test_clean_after_repair(self):
        self.assertEqual(route_violations(case("route_drc_clean.rpt"), case("route_repaired.log")), 0)

    def test_drc_and_antenna_add(self):
        self.assertEqual(route_violations(case("route_drc_two.rpt"), case("route_open.log")), 5)

    def test_report_and_log_disagree(self):
        with self.assertRaises(FlowError):
            route_violations(case("route_drc_clean.rpt"), case("route_open.log"))

    def test_missing_antenna_check(self):
        with self.assertRaises(FlowError):
            route_violations(case("route_drc_clean.rpt"), case("route_no_antenna_check.log"))

    def test_empty_log(self):
        with self.assertRaises(FlowError):
            route_violations(case("route_drc_clean.rpt"), "")


class CornerSlacks(unittest.TestCase):
    def test_hold_worst_at_slow(self):
        worst = corner_slacks(case("corners_slow_worse.rpt"))
        self.assertAlmostEqual(worst["slow"], 0.625)
        self.assertAlmostEqual(worst["fast"], 1.1546)

    def test_corners_in_other_order(self):
        worst = corner_slacks(case("corners_fast_worse.rpt"))
        self.assertAlmostEqual(worst["slow"], -0.25)
        self.assertAlmostEqual(worst["fast"], 0.1546)

    def test_missing_corner(self):
        with self.assertRaises(FlowError):
            corner_slacks(case("corners_no_fast.rpt"))

    def test_garbled_line(self):
        with self.assertRaises(FlowError):
            corner_slacks(case("corners_garbled.rpt"))


class Derate(unittest.TestCase):
    def test_five_percent(self):
        self.assertAlmostEqual(derate_pct(case("constraints.sdc")), 5.0)

    def test_smallest_of_uneven_derates(self):
        self.assertAlmostEqual(derate_pct(case("constraints_uneven.sdc")), 3.0)

    def test_nets_not_derated(self):
        with self.assertRaises(FlowError):
            derate_pct(case("constraints_cells_only.sdc"))

    def test_derate_on_instance_refused(self):
        with self.assertRaises(FlowError):
            derate_pct(case("constraints_on_instance.sdc"))

    def test_no_derate(self):
        with self.assertRaises(FlowError):
            derate_pct("create_clock -name clk -period 100.0000 [get_ports {clk}]\n")


class PowerAndArea(unittest.TestCase):
    def test_largest_corner(self):
        self.assertAlmostEqual(power_uw(case("finish_power.rpt")), 58.4)
        self.assertAlmostEqual(power_uw(case("finish_power_fast_first.rpt")), 61.7)

    def test_missing_corner(self):
        with self.assertRaises(FlowError):
            power_uw(case("finish_power_no_fast.rpt"))

    def test_missing_section(self):
        with self.assertRaises(FlowError):
            power_uw(case("route_open.log"))

    def test_die_area(self):
        self.assertAlmostEqual(die_area_um2(case("metrics.json")), 7598.61)

    def test_no_die_area(self):
        with self.assertRaises(FlowError):
            die_area_um2(case("metrics_no_die.json"))


class MissingRun(unittest.TestCase):
    def test_empty_work_folder(self):
        with self.assertRaises(FlowError):
            figures(CASES / "no_run")


if __name__ == "__main__":
    unittest.main()
