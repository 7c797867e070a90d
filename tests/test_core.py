import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from measure import MeasureError, code_windows, core_decisions, read_wrdata  # noqa: E402
from core import releases, trip_points  # noqa: E402

VDD = 1.8
WINDOW = 12e-6
STEP = 2.2e-3
PEDESTAL = 4 * STEP
OFFSET = 3e-3
HYSTERESIS = 5e-3


def ramp_run(levels=None, offsets=None, order=None, chatter=(), step=10e-9, hysteresis=HYSTERESIS):
    """A comparator with offset and hysteresis against a dac, one ramp a window, as the bench drives it:
    up from -30 mV to 90 mV, back down to the baseline and resting there until the window ends."""
    order = order or [(code, rnd) for code in range(32) for rnd in (0, 1)]
    per_window = int(round(WINDOW / step))
    sample = np.arange(len(order) * per_window)
    time = sample * step
    phase = (sample % per_window) * step
    ramp = np.interp(phase, [0, 1.5e-6, 6.5e-6, 10.25e-6, WINDOW - 10e-9, WINDOW],
                     [-30e-3, -30e-3, 90e-3, 0, 0, -30e-3])
    index = sample // per_window
    codes = np.array([code for code, _ in order])[index]
    rnds = np.array([rnd for _, rnd in order])[index]
    if levels is None:
        levels = [PEDESTAL + STEP * (code + rnd / 2) for code, rnd in order]
    level = np.asarray(levels)[index]
    offset = np.full(len(order), OFFSET) if offsets is None else np.asarray(offsets)
    trip = level + offset[index]
    hit = np.zeros_like(time)
    state = 0.0
    for i, (value, rising) in enumerate(zip(ramp, trip)):
        if value > rising:
            state = VDD
        elif value < rising - hysteresis:
            state = 0.0
        hit[i] = state
    for when in chatter:
        hit[(time > when) & (time < when + 50e-9)] = 0.0
    vref = np.full_like(time, 0.4)
    bits = [((codes >> number) & 1) * VDD for number in range(5)]
    return time, vref + ramp, vref, vref + level, hit, rnds * VDD, bits


def decide(run):
    time, inp, vref, vth, hit, rnd, bits = run
    return core_decisions(time, inp, vref, vth, hit, code_windows(time, rnd, bits, VDD), VDD, 10e-3)


class CoreDecisions(unittest.TestCase):
    def test_clean_ramps(self):
        counts = decide(ramp_run())
        self.assertEqual((counts["errors"], counts["windows"]), (0, 64))
        self.assertAlmostEqual(counts["lsb"] / STEP, 1.0, delta=0.01)
        self.assertAlmostEqual(counts["offset"] / OFFSET, 1.0, delta=0.05)

    def test_swapped_levels_out_of_order(self):
        levels = [PEDESTAL + STEP * k / 2 for k in range(64)]
        levels[20], levels[21] = levels[21], levels[20]
        counts = decide(ramp_run(levels=levels))
        self.assertEqual((counts["order"], counts["errors"]), (1, 1))

    def test_stuck_level_out_of_order(self):
        levels = [PEDESTAL + STEP * k / 2 for k in range(64)]
        # half a millivolt low, two samples of the ramp: an exact tie is left to rounding in the edge
        # interpolation, which the strict comparison then passes or fails by chance
        levels[41] = levels[40] - 0.5e-3
        self.assertEqual(decide(ramp_run(levels=levels))["order"], 1)

    def test_trip_far_above_is_missed(self):
        offsets = np.full(64, OFFSET)
        offsets[30] = 25e-3
        counts = decide(ramp_run(offsets=offsets))
        self.assertEqual(counts["missed"], 1)

    def test_trip_far_below_is_extra(self):
        offsets = np.full(64, OFFSET)
        offsets[50] = -15e-3
        counts = decide(ramp_run(offsets=offsets))
        self.assertGreaterEqual(counts["extra"], 1)

    def test_no_trip_is_missed(self):
        offsets = np.full(64, OFFSET)
        offsets[12] = 1.0
        counts = decide(ramp_run(offsets=offsets))
        self.assertEqual(counts["missed"], 1)

    def test_chatter_is_extra(self):
        window = 9
        when = window * WINDOW + 1.5e-6 + (PEDESTAL + STEP * window / 2 + OFFSET + 30e-3) / 120e-3 * 5e-6 + 0.2e-6
        counts = decide(ramp_run(chatter=[when]))
        self.assertEqual((counts["extra"], counts["errors"]), (1, 1))

    def test_skew_between_bits_dropped(self):
        time, inp, vref, vth, hit, rnd, bits = ramp_run()
        glitch = (time > 16 * WINDOW - 30e-9) & (time < 16 * WINDOW)
        bits[4] = np.where(glitch, VDD, bits[4])
        self.assertEqual(len(code_windows(time, rnd, bits, VDD)), 64)

    def test_missing_window_refused(self):
        order = [(code, rnd) for code in range(32) for rnd in (0, 1) if (code, rnd) != (7, 1)]
        with self.assertRaises(MeasureError):
            decide(ramp_run(order=order, levels=[PEDESTAL + STEP * (c + r / 2) for c, r in order]))

    def test_wrong_bit_count_refused(self):
        time, inp, vref, vth, hit, rnd, bits = ramp_run()
        with self.assertRaises(MeasureError):
            code_windows(time, rnd, bits[:4], VDD)

    def test_missing_file_refused(self):
        with self.assertRaises(MeasureError):
            read_wrdata(Path("/nonexistent/core.dat"), 10)


def release(run):
    time, inp, vref, vth, hit, rnd, bits = run
    return releases(time, inp, vref, hit, code_windows(time, rnd, bits, VDD), VDD)


class Releases(unittest.TestCase):
    def test_hysteresis_and_no_held(self):
        result = release(ramp_run())
        self.assertEqual(result["held"], 0)
        spans = [up - down for up, down in zip(result["rises"], result["falls"])]
        self.assertAlmostEqual(float(np.median(spans)) / HYSTERESIS, 1.0, delta=0.05)
        # rising trip of code 0 rnd 0 is the pedestal and the offset
        self.assertAlmostEqual(result["rises"][0] / (PEDESTAL + OFFSET), 1.0, delta=0.02)

    def test_falling_point_below_baseline_is_held(self):
        # pedestal + offset - 15 mV < 0 at (0, 0), (0, 1) and (1, 0) only
        result = release(ramp_run(hysteresis=15e-3))
        self.assertEqual(result["held"], 3)

    def test_held_counted_by_the_decisions_too(self):
        run = ramp_run(hysteresis=15e-3)
        self.assertEqual(decide(run)["errors"], 0)
        self.assertEqual(release(run)["held"], 3)

    def test_no_rest_refused(self):
        time, inp, vref, vth, hit, rnd, bits = ramp_run()
        inp = inp - 5e-3
        with self.assertRaises(MeasureError):
            releases(time, inp, vref, hit, code_windows(time, rnd, bits, VDD), VDD)

    def test_short_rest_refused(self):
        time, inp, vref, vth, hit, rnd, bits = ramp_run()
        phase = time % WINDOW
        inp = np.where(phase > 10.8e-6, inp - 5e-3, inp)
        with self.assertRaises(MeasureError):
            releases(time, inp, vref, hit, code_windows(time, rnd, bits, VDD), VDD)


def slow_ramp(rise=10e-3, fall=4e-3, up_first=True, chatter=False):
    """One ramp from -10 mV to 25 mV and back at 0.5 mV/us, with hit set by a hysteretic comparator."""
    time = np.arange(0, 155e-6, 10e-9)
    ramp = np.interp(time, [0, 5e-6, 75e-6, 145e-6, 155e-6], [-10e-3, -10e-3, 25e-3, -10e-3, -10e-3])
    hit = np.zeros_like(time)
    state = 0.0
    for i, value in enumerate(ramp):
        if value > rise:
            state = VDD
        elif value < fall:
            state = 0.0
        hit[i] = state
    if not up_first:
        hit = VDD - hit
    if chatter:
        hit[(time > 90e-6) & (time < 90.05e-6)] = 0.0
    return time, ramp, hit


class TripPoints(unittest.TestCase):
    def test_known_points(self):
        rise, fall = trip_points(*slow_ramp(), VDD)
        self.assertAlmostEqual(rise, 10e-3, delta=0.05e-3)
        self.assertAlmostEqual(fall, 4e-3, delta=0.05e-3)

    def test_other_points_both_ways(self):
        rise, fall = trip_points(*slow_ramp(rise=12e-3, fall=9e-3), VDD)
        self.assertAlmostEqual(rise - fall, 3e-3, delta=0.1e-3)
        rise, fall = trip_points(*slow_ramp(rise=9e-3, fall=1e-3), VDD)
        self.assertAlmostEqual(rise - fall, 8e-3, delta=0.1e-3)

    def test_falling_point_below_the_ramp_refused(self):
        with self.assertRaises(MeasureError):
            trip_points(*slow_ramp(fall=-12e-3), VDD)

    def test_inverted_hit_refused(self):
        with self.assertRaises(MeasureError):
            trip_points(*slow_ramp(up_first=False), VDD)

    def test_chatter_refused(self):
        with self.assertRaises(MeasureError):
            trip_points(*slow_ramp(chatter=True), VDD)


if __name__ == "__main__":
    unittest.main()
