import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from hold_level import trip_level_mv  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8


def sweep(level_mv, base=0.4):
    """out2 of a comparator that falls smoothly through half the supply at base + level."""
    sense = np.arange(base - 0.02, base + 0.06, 0.0002)
    out2 = VDD / (1 + np.exp((sense - base - level_mv * 1e-3) / 0.001))
    return sense, out2


class TripLevel(unittest.TestCase):
    def test_known_level(self):
        self.assertAlmostEqual(trip_level_mv(*sweep(12.0), VDD), 12.0, delta=0.05)
        self.assertAlmostEqual(trip_level_mv(*sweep(25.0), VDD), 25.0, delta=0.05)

    def test_level_below_the_baseline_reads_negative(self):
        self.assertAlmostEqual(trip_level_mv(*sweep(-8.0), VDD), -8.0, delta=0.05)

    def test_other_baseline(self):
        sense, out2 = sweep(10.0, base=0.5)
        self.assertAlmostEqual(trip_level_mv(sense, out2, VDD, base=0.5), 10.0, delta=0.05)

    def test_rising_output_refused(self):
        sense, out2 = sweep(12.0)
        with self.assertRaises(MeasureError):
            trip_level_mv(sense, VDD - out2, VDD)

    def test_no_crossing_refused(self):
        sense, out2 = sweep(200.0)
        with self.assertRaises(MeasureError):
            trip_level_mv(sense, out2, VDD)
        with self.assertRaises(MeasureError):
            trip_level_mv(sense[:1], out2[:1], VDD)


if __name__ == "__main__":
    unittest.main()
