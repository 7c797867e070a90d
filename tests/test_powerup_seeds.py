import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from measure import MeasureError  # noqa: E402
from powerup_seeds import sample_header, tracking  # noqa: E402

HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"


class Header(unittest.TestCase):
    def test_seed_and_switch(self):
        text = sample_header(HEADER, 10010)
        self.assertIn(".param MC_MM_SWITCH=1\n", text)
        self.assertIn(".option seed=10010\n", text)
        self.assertIn(".param MC_PR_SWITCH=0\n", text)
        self.assertNotIn("seed=1 ", text)

    def test_missing_lines_refused(self):
        with self.assertRaises(MeasureError):
            sample_header(HEADER.replace(".option seed=1 \n", ""), 10010)
        with self.assertRaises(MeasureError):
            sample_header(HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), 10010)


class Tracking(unittest.TestCase):
    def run_of(self, hold_end=0.0, offset=0.002, slope=0.0):
        time = np.linspace(0, 40e-3, 4001)
        shaper = 0.4 + offset + slope * time
        vref = np.full_like(time, 0.4)
        hold = np.where(time > 39e-3, hold_end, 0.0)
        return time, shaper, vref, hold

    def test_tracking_channel(self):
        settled, offset = tracking(*self.run_of(), 1.8)
        self.assertTrue(settled)
        self.assertAlmostEqual(offset, 2.0, places=6)

    def test_held_at_the_end(self):
        self.assertFalse(tracking(*self.run_of(hold_end=1.8), 1.8)[0])

    def test_railed_baseline(self):
        settled, offset = tracking(*self.run_of(offset=-0.395), 1.8)
        self.assertFalse(settled)
        self.assertAlmostEqual(offset, -395.0, places=6)

    def test_moving_baseline_either_way(self):
        self.assertFalse(tracking(*self.run_of(slope=0.02), 1.8)[0])
        self.assertFalse(tracking(*self.run_of(slope=-0.02), 1.8)[0])
        self.assertTrue(tracking(*self.run_of(slope=0.005), 1.8)[0])
