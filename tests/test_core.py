import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from measure import MeasureError, code_windows, core_decisions, read_wrdata  # noqa: E402

VDD = 1.8
WINDOW = 7e-6
STEP = 2.2e-3
OFFSET = 3e-3
HYSTERESIS = 10e-3


def ramp_run(levels=None, offsets=None, order=None, chatter=(), step=10e-9):
    """A comparator with offset and hysteresis against a dac, one ramp a window, as the bench drives it."""
    order = order or [(code, rnd) for code in range(32) for rnd in (0, 1)]
    time = np.arange(0, len(order) * WINDOW, step)
    phase = time % WINDOW
    ramp = np.interp(phase, [0, 1.5e-6, 6.5e-6, 6.8e-6, WINDOW], [-30e-3, -30e-3, 90e-3, -30e-3, -30e-3])
    index = np.minimum((time // WINDOW).astype(int), len(order) - 1)
    codes = np.array([code for code, _ in order])[index]
    rnds = np.array([rnd for _, rnd in order])[index]
    if levels is None:
        levels = [STEP * (code + rnd / 2) for code, rnd in order]
    level = np.asarray(levels)[index]
    offset = np.full(len(order), OFFSET) if offsets is None else np.asarray(offsets)
    trip = level + offset[index]
    hit = np.zeros_like(time)
    state = 0.0
    for i, (value, rising) in enumerate(zip(ramp, trip)):
        if value > rising:
            state = VDD
        elif value < rising - HYSTERESIS:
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
        levels = [STEP * k / 2 for k in range(64)]
        levels[20], levels[21] = levels[21], levels[20]
        counts = decide(ramp_run(levels=levels))
        self.assertEqual((counts["order"], counts["errors"]), (1, 1))

    def test_stuck_level_out_of_order(self):
        levels = [STEP * k / 2 for k in range(64)]
        levels[41] = levels[40]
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
        when = window * WINDOW + 1.5e-6 + (STEP * window / 2 + OFFSET + 30e-3) / 120e-3 * 5e-6 + 0.2e-6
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
            decide(ramp_run(order=order, levels=[STEP * (c + r / 2) for c, r in order]))

    def test_wrong_bit_count_refused(self):
        time, inp, vref, vth, hit, rnd, bits = ramp_run()
        with self.assertRaises(MeasureError):
            code_windows(time, rnd, bits[:4], VDD)

    def test_missing_file_refused(self):
        with self.assertRaises(MeasureError):
            read_wrdata(Path("/nonexistent/core.dat"), 10)


if __name__ == "__main__":
    unittest.main()
