import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from measure import MeasureError  # noqa: E402
from pulse import responses  # noqa: E402

VDD = 1.8
STARTS = (5e-6, 25e-6)


def train(charges_fc=(2.0, 4.0), peaking=1e-6, shaper_mv_fc=10.0, fire_at=None):
    """Detector current pulses of 10 ns, a CSA step of 0.8 mV/fC and a CR-RC shaper, with hit rising at fire_at."""
    time = np.arange(0, 45e-6, 2e-9)
    qdet = np.zeros_like(time)
    csa = np.full_like(time, 1.0)
    shaper = np.full_like(time, 0.4)
    for start, charge in zip(STARTS, charges_fc):
        qdet[(time >= start) & (time < start + 10e-9)] = charge * 1e-15 / 10e-9
        late = np.clip(time - start, 0, None)
        csa -= charge * 0.8e-3 * (1 - np.exp(-late / 50e-9)) * np.exp(-late / 4e-6)
        shaper += charge * shaper_mv_fc * 1e-3 * (late / peaking) * np.exp(1 - late / peaking)
    hit = np.zeros_like(time)
    if fire_at is not None:
        hit[time > fire_at] = VDD
    return time, qdet, csa, shaper, hit


class Responses(unittest.TestCase):
    def test_known_gain_and_peaking(self):
        rows = responses(*train(), VDD)
        self.assertEqual([round(row["charge"], 3) for row in rows], [2.0, 4.0])
        for row in rows:
            self.assertAlmostEqual(row["shaper"], 10.0, delta=0.1)
            self.assertAlmostEqual(row["peaking"], 1.0, delta=0.02)
            self.assertFalse(row["fired"])

    def test_slower_shaper_and_half_gain(self):
        rows = responses(*train(peaking=2e-6, shaper_mv_fc=5.0), VDD)
        self.assertAlmostEqual(rows[0]["peaking"], 2.0, delta=0.04)
        self.assertAlmostEqual(rows[1]["shaper"], 5.0, delta=0.1)

    def test_hit_belongs_to_its_own_pulse(self):
        rows = responses(*train(fire_at=26e-6), VDD)
        self.assertEqual([row["fired"] for row in rows], [False, True])
        rows = responses(*train(fire_at=6e-6), VDD)
        self.assertTrue(rows[0]["fired"])

    def test_no_pulse_fails(self):
        time, qdet, csa, shaper, hit = train()
        with self.assertRaises(MeasureError):
            responses(time, 0 * qdet, csa, shaper, hit, VDD)


if __name__ == "__main__":
    unittest.main()
