import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from load import held_loops, newton_step, per_period, remaining_error_fc  # noqa: E402
from measure import MeasureError  # noqa: E402


def shot(state, jacobian, fixed):
    return fixed + np.asarray(jacobian) @ (np.asarray(state) - fixed)


class Newton(unittest.TestCase):
    def test_linear_map_lands_on_its_fixed_point(self):
        jacobian = np.array([[0.9, 0.02], [0.01, 0.5]])
        fixed = np.array([0.92, 0.52])
        start = np.array([0.95, 0.40])
        step = newton_step(start, shot(start, jacobian, fixed), jacobian, [False, False])
        np.testing.assert_allclose(start + step, fixed, atol=1e-12)

    def test_slow_loop_is_not_mistaken_for_a_settled_one(self):
        # a drift of 1 mV a shot at lambda 0.999 is still 1 V from the fixed point
        jacobian = np.diag([0.999, 0.5])
        fixed = np.array([0.9, 0.5])
        start = np.array([1.9, 0.5])
        step = newton_step(start, shot(start, jacobian, fixed), jacobian, [False, False])
        self.assertAlmostEqual(step[0], -1.0, places=9)

    def test_leakage_loop_acting_through_the_servo_is_solved(self):
        # the leakage loop removes 2e-4 of its error a shot and moves the servo, which follows it
        jacobian = np.array([[0.9, 0.05], [-1e-4, 0.9998]])
        fixed = np.array([0.92, 0.52])
        start = np.array([0.93, 0.51])
        step = newton_step(start, shot(start, jacobian, fixed), jacobian, held_loops(0.6))
        np.testing.assert_allclose(start + step, fixed, atol=1e-9)

    def test_held_loops_stay_where_they_are(self):
        jacobian = np.diag([0.9999, 1.0])
        start = np.array([0.9, 0.5])
        end = np.array([0.9000004, 0.5000004])
        step = newton_step(start, end, jacobian, held_loops(1.0))
        np.testing.assert_array_equal(step, [0.0, 0.0])
        self.assertEqual(held_loops(1.0), [True, True])
        self.assertEqual(held_loops(0.9989), [False, False])
        with self.assertRaises(MeasureError):
            held_loops(1.2)

    def test_mismatched_sizes_refused(self):
        with self.assertRaises(MeasureError):
            newton_step([0.9, 0.5], [0.9], np.eye(2), [False, False])
        with self.assertRaises(MeasureError):
            newton_step([0.9, 0.5], [0.9, 0.5], np.eye(3), [False, False])
        with self.assertRaises(MeasureError):
            newton_step([0.9, 0.5], [0.9, 0.5], np.eye(2), [False])


class Errors(unittest.TestCase):
    def test_error_in_fc_scales_with_sensitivity_and_gain(self):
        # 1 mV of integrator times 6.3 mV/mV is 6.3 mV, 0.63 fC at 10 mV/fC
        self.assertAlmostEqual(remaining_error_fc([1e-3, 0.0], [6300.0, 0.0], 10.0), 0.63)
        self.assertAlmostEqual(remaining_error_fc([1e-3, 0.0], [6300.0, 0.0], 5.0), 1.26)
        self.assertAlmostEqual(remaining_error_fc([-1e-3, 0.0], [6300.0, 0.0], 10.0), 0.63)

    def test_two_loops_add_with_their_signs(self):
        self.assertAlmostEqual(remaining_error_fc([1e-3, 1e-3], [6000.0, -2000.0], 10.0), 0.4)
        self.assertAlmostEqual(remaining_error_fc([1e-3, -1e-3], [6000.0, -2000.0], 10.0), 0.8)

    def test_gain_must_be_positive(self):
        with self.assertRaises(MeasureError):
            remaining_error_fc([1e-3, 0.0], [6000.0, 0.0], 0.0)

    def test_contraction_per_period(self):
        self.assertAlmostEqual(per_period(0.729, 3), 0.9)
        self.assertAlmostEqual(per_period(0.5, 1), 0.5)
        with self.assertRaises(MeasureError):
            per_period(1.5, 3)
        with self.assertRaises(MeasureError):
            per_period(-0.1, 3)


class Checks(unittest.TestCase):
    def test_plan_has_both_probes_both_ways(self):
        from load import check_plan
        plan = check_plan(200.0, 4.5, 3.5)
        kinds = [(charge, kind) for charge, kind in plan if kind in ("after_pulse", "spaced")]
        self.assertEqual(sorted(kinds), [(3.5, "after_pulse"), (3.5, "spaced"), (4.5, "after_pulse"),
                                         (4.5, "spaced")])
        for index, (charge, kind) in enumerate(plan):
            if kind == "spaced":
                self.assertEqual(plan[index - 1][1], "empty")
            if kind == "after_pulse":
                self.assertEqual(plan[index - 1][1], "train")

    def test_flags_belong_to_the_pulse_before_them(self):
        from load import slot_flags
        self.assertEqual(slot_flags([10.0, 0.0, 20.0], [0.5, 10.5, 10.7, 25.0]), [1, 2, 1])
        self.assertEqual(slot_flags([0.0, 10.0], [-1.0, 5.0]), [1, 0])
        with self.assertRaises(MeasureError):
            slot_flags([], [1.0])

    def test_errors_of_one_pulse(self):
        from load import flag_count_errors
        self.assertEqual(flag_count_errors(1, 3.5, 3.5, 4.5), {"wrong": 1, "missed": 0, "extra": 0})
        self.assertEqual(flag_count_errors(0, 4.5, 3.5, 4.5), {"wrong": 0, "missed": 1, "extra": 0})
        self.assertEqual(flag_count_errors(2, 200.0, 3.5, 4.5), {"wrong": 0, "missed": 0, "extra": 1})
        self.assertEqual(flag_count_errors(0, 4.0, 3.5, 4.5), {"wrong": 0, "missed": 0, "extra": 0})
        self.assertEqual(flag_count_errors(1, 4.0, 3.5, 4.5), {"wrong": 0, "missed": 0, "extra": 0})
        with self.assertRaises(MeasureError):
            flag_count_errors(-1, 4.0, 3.5, 4.5)


class Edges(unittest.TestCase):
    def test_hold_edges_in_order(self):
        from load import hold_edges
        time = np.linspace(0, 10e-6, 1001)
        hold = np.where((time > 2e-6) & (time < 7e-6), 1.8, 0.0)
        rise, fall = hold_edges(time, hold, 1.8)
        self.assertAlmostEqual(rise, 2e-6, delta=2e-8)
        self.assertAlmostEqual(fall, 7e-6, delta=2e-8)
        with self.assertRaises(MeasureError):
            hold_edges(time, np.zeros_like(time), 1.8)
        with self.assertRaises(MeasureError):
            hold_edges(time, np.where(time > 2e-6, 1.8, 0.0), 1.8)

    def test_engage_delay_sign(self):
        from load import engage_delay
        time = np.linspace(0, 2e-6, 2001)
        shaper = 0.4 + 0.1 * time / 1e-6
        # 10 mV above 0.4 V is reached at 100 ns
        self.assertAlmostEqual(engage_delay(time, shaper, 0.4, 0.01, 130e-9), 30e-9, delta=1e-11)
        self.assertAlmostEqual(engage_delay(time, shaper, 0.4, 0.01, 70e-9), -30e-9, delta=1e-11)
        self.assertAlmostEqual(engage_delay(time, shaper, 0.4, 0.02, 230e-9), 30e-9, delta=1e-11)
        with self.assertRaises(MeasureError):
            engage_delay(time, shaper, 0.4, 0.5, 1e-6)
        with self.assertRaises(MeasureError):
            engage_delay(time, shaper, 0.3, 0.01, 1e-6)

    def test_change_across_an_edge(self):
        from load import change_across
        time = np.linspace(0, 10e-6, 1001)
        servo = np.where(time > 5e-6, 0.9002, 0.9)
        self.assertAlmostEqual(change_across(time, servo, 5e-6, 50e-9, 500e-9), 2e-4, places=9)
        self.assertAlmostEqual(change_across(time, -servo, 5e-6, 50e-9, 500e-9), -2e-4, places=9)
        self.assertAlmostEqual(change_across(time, servo, 3e-6, 50e-9, 500e-9), 0.0, places=12)
        with self.assertRaises(MeasureError):
            change_across(time, servo, 9.9e-6, 50e-9, 500e-9)


class TrainNames(unittest.TestCase):
    def test_names(self):
        from func import train_name, trains
        self.assertEqual(train_name(3.5, 10.0), "3p5fc")
        self.assertEqual(train_name(200.0, 10.0), "200fc")
        self.assertEqual(train_name(20.0, 12.5), "20fc_12p5us")
        self.assertEqual(train_name(3.5, 30.0), "3p5fc_30us")
        self.assertEqual(len(trains(False)), 3)
        self.assertEqual(len(trains(True)), 13)
        self.assertEqual(len({train_name(*train) for train in trains(True)}), 13)


if __name__ == "__main__":
    unittest.main()


class Powerup(unittest.TestCase):
    def test_ready_is_the_last_exit_from_the_band(self):
        from powerup import ready_time
        time = np.linspace(0, 0.1, 1001)
        baseline = 0.4 - 0.4 * np.exp(-time / 0.005)
        # 0.4 exp(-t / 5 ms) falls under 0.5 mV at 5 ms ln(800), 33.4 ms
        self.assertAlmostEqual(ready_time(time, baseline, 0.5e-3), 0.005 * np.log(800), delta=2e-4)
        self.assertAlmostEqual(ready_time(time, 0.4 + 0.4 * np.exp(-time / 0.005), 0.5e-3), 0.005 * np.log(800),
                               delta=2e-4)

    def test_late_excursion_counts(self):
        from powerup import ready_time
        time = np.linspace(0, 0.1, 1001)
        baseline = np.full_like(time, 0.4)
        baseline[600] = 0.41
        self.assertAlmostEqual(ready_time(time, baseline, 0.5e-3), time[601])

    def test_slope_sign(self):
        from powerup import end_slope
        time = np.linspace(0, 0.1, 101)
        self.assertAlmostEqual(end_slope(time, 0.4 + 2e-3 * time, 0.01), 2e-3)
        self.assertAlmostEqual(end_slope(time, 0.4 - 2e-3 * time, 0.01), -2e-3)

    def test_falling_time_refused(self):
        from powerup import ready_time
        with self.assertRaises(MeasureError):
            ready_time([0.0, 2.0, 1.0], [0.4, 0.4, 0.4], 1e-3)


class Duty(unittest.TestCase):
    def test_uneven_steps_are_weighted_by_time(self):
        from load import duty
        # high for the first 1 us of 10, sampled finely while high
        time = np.concatenate([np.linspace(0, 1e-6, 101), [5e-6, 10e-6]])
        state = np.concatenate([np.ones(100, bool), [False, False, False]])
        self.assertAlmostEqual(duty(time, state), 0.1, places=6)
        self.assertAlmostEqual(duty(time, ~state), 0.9, places=6)

    def test_mismatched_lengths_refused(self):
        from load import duty
        with self.assertRaises(MeasureError):
            duty([0.0, 1.0, 2.0], [True, False])


class Jacobian(unittest.TestCase):
    def test_recovers_a_linear_map(self):
        from load import map_jacobian
        jacobian = np.array([[0.95, 0.01], [0.002, 0.999]])
        begin = np.array([0.92, 0.52])
        end = jacobian @ begin
        moved_begin = begin[:, None] + np.array([[2e-4, 1e-5], [0.0, 2e-4]])
        moved_end = jacobian @ moved_begin
        np.testing.assert_allclose(map_jacobian(begin, end, moved_begin, moved_end), jacobian, atol=1e-9)

    def test_unmoved_shots_refused(self):
        from load import map_jacobian
        with self.assertRaises(MeasureError):
            map_jacobian([0.9, 0.5], [0.9, 0.5], np.zeros((2, 2)) + [[0.9], [0.5]], np.zeros((2, 2)))
