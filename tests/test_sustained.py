import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import sustained  # noqa: E402
from measure import MeasureError  # noqa: E402

GAIN_MV_PER_FC = 10.0
REFERENCE = 0.4
QUIET_US, FIRST_US = 10.0, 30.0


def starts_us():
    train = [FIRST_US + sustained.PERIOD_US * number for number in range(sustained.TRAIN_COUNT)]
    return QUIET_US, train, train[-1] + sustained.PROBE_AFTER_US


def channel(shifts_fc, flags=None, train_fc=sustained.TRAIN_FC, probe_fc=sustained.PROBE_FC):
    """A channel whose shaper sits shifts_fc[k] from the quiet level after train pulse k + 1.

    flags maps a pulse's place (0 for the quiet pulse, -1 for the last) to its count of flags; every other
    pulse raises one."""
    quiet, train, last = starts_us()
    flags = flags or {}
    places = [quiet, *train, last]
    charges = [probe_fc, *[train_fc] * len(train), probe_fc]
    corners = [0.0, 2e-3, 10e-3, 12e-3]
    time = set(np.arange(0.0, last + 20.0, 0.5))
    for start in places:
        time.update(start + corner for corner in corners)
        time.update(start + offset for offset in (0.99, 1.0, 1.01, 1.3, 1.31))
    for start in train:
        time.add(start + sustained.PERIOD_US - sustained.BEFORE_SLOT_NS * 1e-3)
    time = np.array(sorted(time))
    current = np.zeros_like(time)
    for start, charge in zip(places, charges):
        amplitude = charge * 1e-15 / 10e-9
        current += np.interp(time, [start + corner for corner in corners], [0, amplitude, amplitude, 0],
                             left=0, right=0)
    shaper = np.full_like(time, REFERENCE)
    for number, start in enumerate(train):
        after = time > start + 0.5
        shaper[after] = REFERENCE + shifts_fc[number] * GAIN_MV_PER_FC * 1e-3
    bump = np.interp(time, [quiet, quiet + 1.0, quiet + 2.0], [0, probe_fc * GAIN_MV_PER_FC * 1e-3, 0], left=0,
                     right=0)
    shaper = shaper + bump
    hit = np.zeros_like(time)
    for place, start in enumerate(places):
        count = flags.get(place, flags.get(place - len(places), 1))
        for repeat in range(count):
            hit[(time >= start + 1.0 + 0.3 * repeat) & (time < start + 1.01 + 0.3 * repeat)] = 1.8
    hold = np.where(shaper > REFERENCE + 0.01, 1.8, 0.0)
    flat = np.full_like(time, 0.9)
    return time * 1e-6, hit, current, shaper, hold, flat, flat, shaper


class Sustained(unittest.TestCase):
    def test_walking_baseline_is_read_before_every_slot(self):
        shifts = -1.3 * np.arange(1, sustained.TRAIN_COUNT + 1) / sustained.TRAIN_COUNT
        figures = sustained.measure(*channel(shifts), vdd=1.8)
        self.assertAlmostEqual(float(figures["gain_mv_per_fc"]), GAIN_MV_PER_FC, places=2)
        self.assertAlmostEqual(float(figures["baseline_fc"]), 1.3, places=3)
        self.assertAlmostEqual(float(figures["baseline_300_fc"]), -1.3, places=3)
        self.assertAlmostEqual(float(figures["baseline_1_fc"]), -1.3 / 300, places=4)
        self.assertEqual(figures["first_beyond_1fc"], 231)
        self.assertEqual(figures["pulses_beyond_1fc"], 70)
        self.assertEqual(figures["errors"], 0)

    def test_worst_is_taken_in_either_order(self):
        early = np.zeros(sustained.TRAIN_COUNT)
        early[9], early[199] = 1.2, -0.8
        figures = sustained.measure(*channel(early), vdd=1.8)
        self.assertAlmostEqual(float(figures["baseline_fc"]), 1.2, places=3)
        self.assertEqual(figures["worst_pulse"], 10)
        late = np.zeros(sustained.TRAIN_COUNT)
        late[9], late[199] = 0.8, -1.2
        figures = sustained.measure(*channel(late), vdd=1.8)
        self.assertAlmostEqual(float(figures["baseline_fc"]), 1.2, places=3)
        self.assertEqual(figures["worst_pulse"], 200)
        self.assertAlmostEqual(float(figures["baseline_200_fc"]), -1.2, places=3)

    def test_missed_last_pulse_and_double_flag_are_errors(self):
        figures = sustained.measure(*channel(np.zeros(sustained.TRAIN_COUNT), flags={-1: 0, 5: 2}), vdd=1.8)
        self.assertEqual(figures["probe_flags"], 0)
        self.assertEqual(figures["missed"], 1)
        self.assertEqual(figures["extra_flags"], 1)
        self.assertEqual(figures["errors"], 2)

    def test_missing_train_pulse_fails(self):
        time, hit, current, *rest = channel(np.zeros(sustained.TRAIN_COUNT))
        quiet, train, last = starts_us()
        current[(time > train[150] * 1e-6 - 1e-9) & (time < train[150] * 1e-6 + 13e-9)] = 0
        with self.assertRaises(MeasureError):
            sustained.measure(time, hit, current, *rest, vdd=1.8)

    def test_wrong_probe_charge_fails(self):
        with self.assertRaises(MeasureError):
            sustained.measure(*channel(np.zeros(sustained.TRAIN_COUNT), probe_fc=3.0), vdd=1.8)

    def test_slot_outside_the_run_fails(self):
        time = np.linspace(0, 5e-6, 11)
        with self.assertRaises(MeasureError):
            sustained.slot_baselines(time, np.zeros(11), [1e-6], 0.0, 10.0)

    def test_missing_run_fails(self):
        with self.assertRaises(MeasureError):
            sustained.read_wrdata(Path("/nonexistent/sustained.dat"), 8)


if __name__ == "__main__":
    unittest.main()
