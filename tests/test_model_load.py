import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from measure import MeasureError  # noqa: E402
from model_load import largest, read_func, read_run, read_steps, return_time, settled_shift, shift_fc  # noqa: E402

RUN = """shaper_gain_mv_fc = 10.000000
quiet 19990.0 0.500000 0.400000 0
before 29990.0 0.480000 0.400000 1
before 39990.0 0.460000 0.390000 1
sample 49990.0 0.490000 0.395000 0
hits = 2
"""


class Samples(unittest.TestCase):
    def test_run(self):
        gain, samples = read_run(RUN)
        self.assertEqual(gain, 10.0)
        self.assertEqual(samples["before"].shape, (2, 3))
        shifts = shift_fc(samples["before"][:, 1], samples["quiet"][0, 1], gain)
        np.testing.assert_allclose(shifts, [-0.002, -0.004])

    def test_garbled(self):
        with self.assertRaises(MeasureError):
            read_run(RUN.replace("0.460000", "nan-ish"))
        with self.assertRaises(MeasureError):
            read_run(RUN.replace("before 39990.0 0.460000 0.390000 1", "before 39990.0"))
        with self.assertRaises(MeasureError):
            read_run(RUN.replace("shaper_gain_mv_fc = 10.000000\n", ""))
        with self.assertRaises(MeasureError):
            read_run(RUN.replace("quiet", "late"))
        with self.assertRaises(MeasureError):
            read_run(RUN.replace("10.000000", "0.000000"))

    def test_steps(self):
        text = "".join(f"step code {c} hits {h}\n" for c, h in [(16, 3), (8, 64), (12, 60), (14, 32), (15, 13)])
        self.assertEqual(read_steps(text + "code = 14\n"), ([(16, 3), (8, 64), (12, 60), (14, 32), (15, 13)], 14))
        with self.assertRaises(MeasureError):
            read_steps(text)
        with self.assertRaises(MeasureError):
            read_steps(text.split("\n", 1)[1] + "code = 14\n")


class Shift(unittest.TestCase):
    def test_sign_and_scale(self):
        self.assertAlmostEqual(float(shift_fc(1.5, 0.5, 10.0)), 0.1)
        self.assertAlmostEqual(float(shift_fc(0.5, 1.5, 5.0)), -0.2)
        with self.assertRaises(MeasureError):
            shift_fc(1.0, 0.0, 0.0)

    def test_settled(self):
        # an exponential toward -0.3 fC with a 3 ms time constant, sampled every 10 us for 40 ms
        times = np.arange(0, 40e6, 1e4)
        shifts = -0.3 * (1 - np.exp(-times / 3e6))
        shift, drift = settled_shift(times, shifts, 5e6, 0.005)
        self.assertAlmostEqual(shift, -0.3, delta=0.001)
        self.assertLess(abs(drift), 0.001)

        # the same over 10 ms has not settled
        with self.assertRaises(MeasureError):
            settled_shift(times[:1000], shifts[:1000], 2e6, 0.005)
        with self.assertRaises(MeasureError):
            settled_shift(times[:100], shifts[:100], 5e6, 0.005)
        with self.assertRaises(MeasureError):
            settled_shift(times[::-1], shifts, 5e6, 0.005)

    def test_largest_either_order(self):
        self.assertEqual(largest([0.1, -0.3, 0.2]), -0.3)
        self.assertEqual(largest([0.2, -0.3, 0.1][::-1]), -0.3)
        self.assertEqual(largest([0.4, -0.3]), 0.4)
        self.assertEqual(largest([-0.3, 0.4]), 0.4)
        with self.assertRaises(MeasureError):
            largest([])


class Return(unittest.TestCase):
    def test_known_answer(self):
        # 2 fC decaying with 1 ms: within 0.1 fC after ln(20) ms, sampled every 10 us
        times = np.arange(0, 20e6, 1e4)
        shifts = 2.0 * np.exp(-times / 1e6)
        self.assertAlmostEqual(return_time(times, shifts, 0.1) / 1e6, np.log(20), delta=0.011)
        self.assertAlmostEqual(return_time(times + 5e6, -shifts, 0.1, start=5e6) / 1e6, np.log(20), delta=0.011)

    def test_ringing_counts_last_excursion(self):
        times = np.arange(10) * 1e3
        shifts = [0.5, 0.0, 0.0, -0.2, 0.0, 0.05, 0.0, 0.0, 0.0, 0.0]
        self.assertEqual(return_time(times, shifts, 0.1), 4e3)
        self.assertEqual(return_time(times, [0.5, 0.0, 0.0, 0.05, 0.0, -0.2, 0.0, 0.0, 0.0, 0.0], 0.1), 6e3)

    def test_never_back_fails(self):
        with self.assertRaises(MeasureError):
            return_time([0, 1, 2], [0.5, 0.3, 0.2], 0.1)
        with self.assertRaises(MeasureError):
            return_time([], [], 0.1)


class Func(unittest.TestCase):
    def test_read(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "func.log"
            path.write_text("errors = 0\nshift_200fc_fc = 0.0400\nshift_3p5fc_fc = -0.0123\n")
            self.assertEqual(read_func(path), -0.0123)
            path.write_text("func tt: errors=0, shift_200fc_fc=0.0017, shift_3p5fc_fc=0.0025, errors_3p5fc=0\n")
            self.assertEqual(read_func(path), 0.0025)
            self.assertEqual(read_func(path, "shift_200fc_fc"), 0.0017)
            for garbled in ("errors = 0\n", "shift_3p5fc_fc = n/a\n", "shift_3p5fc_fc = 1\nshift_3p5fc_fc = 2\n"):
                path.write_text(garbled)
                with self.assertRaises(MeasureError):
                    read_func(path)
            with self.assertRaises(OSError):
                read_func(Path(folder) / "missing.log")


if __name__ == "__main__":
    unittest.main()
