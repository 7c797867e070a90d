import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from measure import (ELECTRON, BracketError, MeasureError, bisect_threshold, crossover, enc_electrons, find_pulses, flag_errors,  # noqa: E402
                     integrate_density, middlebrook, noise_contributions, smallest_headroom, phase_margin, printed_value, read_wrdata, rising_edges,
                     settle_time)


def two_pole(freq, gain, first, second):
    s = 1j * np.asarray(freq)
    return gain / ((1 + s / first) * (1 + s / second))


class LoopGain(unittest.TestCase):
    freq = np.logspace(-2, 8, 2001)

    def test_second_pole_at_unity_gain(self):
        # integrator with a second pole at its unity-gain frequency: 51.83 degrees
        loop = two_pole(self.freq, 1e4, 1e6 / 1e4, 1e6)
        self.assertAlmostEqual(phase_margin(self.freq, loop), 51.83, delta=0.3)
        self.assertAlmostEqual(crossover(self.freq, loop) / 1e6, 0.786, delta=0.01)

    def test_far_second_pole(self):
        loop = two_pole(self.freq, 1e4, 1e3 / 1e4, 1e7)
        self.assertAlmostEqual(phase_margin(self.freq, loop), 90 - math.degrees(math.atan(1e3 / 1e7)), delta=0.3)

    def test_swapped_sign_refused(self):
        loop = two_pole(self.freq, 1e4, 1e2, 1e6)
        with self.assertRaises(MeasureError):
            phase_margin(self.freq, -loop)

    def test_no_crossover_refused(self):
        with self.assertRaises(MeasureError):
            phase_margin(self.freq[:50], two_pole(self.freq[:50], 1e4, 1e2, 1e6))
        with self.assertRaises(MeasureError):
            phase_margin(self.freq, two_pole(self.freq, 0.5, 1e2, 1e6))

    def test_middlebrook_recovers_loaded_loop(self):
        freq = self.freq
        amplifier = two_pole(freq, 1e4, 1e2, 1e6)
        source, load = 2e3 + 0 * freq, 1 / (1e-4 + 1j * 2 * np.pi * freq * 1e-12)
        tv = amplifier + source / load
        ti = (1 + amplifier) * load / source
        exact = amplifier * load / (load + source)
        self.assertTrue(np.allclose(middlebrook(tv, ti), exact, rtol=1e-9))
        # either injection alone is wrong where the impedances are comparable
        self.assertFalse(np.allclose(tv, exact, rtol=1e-2))
        self.assertFalse(np.allclose(ti, exact, rtol=1e-2))


class Settling(unittest.TestCase):
    time = np.linspace(0, 100e-6, 100001)

    def rising(self, tau, start=10e-6):
        late = np.clip(self.time - start, 0, None)
        return 1.2 * (1 - np.exp(-late / tau))

    def test_exponential(self):
        tau = 2e-6
        found = settle_time(self.time, [self.rising(tau)], [1.2], 10e-6)
        self.assertAlmostEqual(found, tau * math.log(50), delta=0.01e-6)

    def test_worst_signal_in_both_orders(self):
        fast, slow = self.rising(1e-6), self.rising(4e-6)
        expected = 4e-6 * math.log(50)
        self.assertAlmostEqual(settle_time(self.time, [fast, slow], [1.2, 1.2], 10e-6), expected, delta=0.01e-6)
        self.assertAlmostEqual(settle_time(self.time, [slow, fast], [1.2, 1.2], 10e-6), expected, delta=0.01e-6)

    def test_never_started_reads_whole_length(self):
        dead = np.zeros_like(self.time)
        self.assertAlmostEqual(settle_time(self.time, [self.rising(1e-6), dead], [1.2, 1.2], 10e-6), 90e-6)

    def test_zero_reference_refused(self):
        with self.assertRaises(MeasureError):
            settle_time(self.time, [self.rising(1e-6)], [0.0], 10e-6)


class Noise(unittest.TestCase):
    def test_enc(self):
        # 1 mV rms at 8 mV/fC is 0.125 fC, 780 electrons
        self.assertAlmostEqual(enc_electrons(1e-3, 8e-3 / 1e-15), 0.125e-15 / ELECTRON, delta=1)
        self.assertAlmostEqual(enc_electrons(1e-3, 8e-3 / 1e-15), 780.2, delta=0.5)

    def test_integration(self):
        freq = np.linspace(0, 1e6, 1001)
        self.assertAlmostEqual(integrate_density(freq, np.full_like(freq, 1e-6)), 1e-3, delta=1e-9)
        slope = integrate_density(freq, 1e-6 * np.sqrt(freq / 1e6))
        self.assertAlmostEqual(slope, 1e-3 / math.sqrt(2), delta=1e-8)

    def test_bad_inputs(self):
        with self.assertRaises(MeasureError):
            enc_electrons(0.0, 1e12)
        with self.assertRaises(MeasureError):
            enc_electrons(1e-3, -1e12)
        with self.assertRaises(MeasureError):
            integrate_density([1, 1], [1e-6, 1e-6])


DEVICES = """onoise_total = 5.000000e-04
onoise_total.m.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8 = 4.000000e-04
onoise_total.m.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8.1overf = 3.000000e-04
onoise_total.m.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8.id = 2.645751e-04
onoise_total_r.xchannel.xcsa.xr2.rbody = 2.400000e-04
onoise_total_r.xchannel.xcsa.xr2.rbody_thermal = 2.400000e-04
onoise_total_r.xchannel.xcsa.xr2.rhead = 7.000000e-05
onoise_total_rshot = 1.500000e-04
onoise_total_rshot_1overf = 0.000000e+00
inoise_total = 1.000000e-15
"""


class NoiseShares(unittest.TestCase):
    def test_devices_summed_in_squares(self):
        devices, total = noise_contributions(DEVICES)
        self.assertEqual(total, 5e-4)
        self.assertEqual(set(devices), {"xchannel.xcsa.xm1", "xchannel.xcsa.xr2", "rshot"})
        self.assertAlmostEqual(devices["xchannel.xcsa.xm1"], 4e-4, delta=1e-12)
        self.assertAlmostEqual(devices["xchannel.xcsa.xr2"], 2.5e-4, delta=1e-9)
        self.assertAlmostEqual(devices["rshot"], 1.5e-4, delta=1e-12)

    def test_garbled_or_missing_refused(self):
        with self.assertRaises(MeasureError):
            noise_contributions(DEVICES.replace("= 4.000000e-04", "4.0e-04"))
        with self.assertRaises(MeasureError):
            noise_contributions(DEVICES.replace("onoise_total = 5.000000e-04\n", ""))
        with self.assertRaises(MeasureError):
            noise_contributions("onoise_total = 1e-4\n")
        with self.assertRaises(MeasureError):
            noise_contributions(DEVICES.replace("= 2.400000e-04", "= nan", 1))


class Flags(unittest.TestCase):
    @staticmethod
    def train(charges, spacing=12e-6, first=20e-6):
        time, current = [0.0], [0.0]
        for number, charge in enumerate(charges):
            start = first + number * spacing
            level = charge / 10e-9
            time += [start, start + 2e-9, start + 10e-9, start + 12e-9]
            current += [0.0, level, level, 0.0]
        time.append(first + len(charges) * spacing)
        current.append(0.0)
        return np.array(time), np.array(current)

    def test_pulse_charges(self):
        time, current = self.train([4e-15, 200e-15, 0.5e-15])
        pulses = find_pulses(time, current, 1e-9)
        self.assertEqual(len(pulses), 3)
        for (start, charge), (expected_start, expected) in zip(pulses, [(20e-6, 4e-15), (32e-6, 200e-15), (44e-6, 0.5e-15)]):
            self.assertAlmostEqual(start, expected_start, delta=1e-9)
            self.assertAlmostEqual(charge / expected, 1, delta=1e-6)

    def test_rising_edges_only(self):
        time = np.array([0, 1, 2, 3, 4, 5.0])
        value = np.array([0, 1.8, 1.8, 0, 0, 1.8])
        self.assertEqual(rising_edges(time, value, 0.9), [0.5, 4.5])

    def test_counts(self):
        pulses = [(10.0, 1e-15), (20.0, 8e-15), (30.0, 200e-15), (40.0, 2e-15), (50.0, 4e-15)]
        clean = flag_errors(pulses, [21.0, 31.0], 5.0, 2e-15, 8e-15)
        self.assertEqual(clean["errors"], 0)
        faulty = flag_errors(pulses, [6.0, 11.0, 31.0, 33.0, 41.0], 5.0, 2e-15, 8e-15)
        self.assertEqual((faulty["wrong"], faulty["missed"], faulty["extra"]), (2, 1, 2))
        self.assertEqual(faulty["errors"], 5)
        # flags before the monitored time are not counted
        self.assertEqual(flag_errors(pulses, [1.0, 21.0, 31.0], 5.0, 2e-15, 8e-15)["errors"], 0)
        # the band between the two limits accepts one flag or none, never two
        self.assertEqual(flag_errors(pulses, [21.0, 31.0, 51.0], 5.0, 2e-15, 8e-15)["errors"], 0)
        self.assertEqual(flag_errors(pulses, [21.0, 31.0, 51.0, 52.0], 5.0, 2e-15, 8e-15)["extra"], 1)

    def test_empty_train_refused(self):
        with self.assertRaises(MeasureError):
            flag_errors([], [], 0.0, 2e-15, 8e-15)


class Bisection(unittest.TestCase):
    def test_finds_step(self):
        for step in (3.7, 0.31, 7.9):
            found = bisect_threshold(lambda charge: charge >= step, 0.1, 12.0, 0.01)
            self.assertAlmostEqual(found, step, delta=0.01)

    def test_bracket_refused(self):
        with self.assertRaises(BracketError):
            bisect_threshold(lambda charge: charge >= 0.05, 0.1, 12.0, 0.01)
        with self.assertRaises(BracketError):
            bisect_threshold(lambda charge: charge >= 13, 0.1, 12.0, 0.01)
        with self.assertRaises(MeasureError):
            bisect_threshold(lambda charge: True, 12.0, 0.1, 0.01)


class Files(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "data.dat"
        path.write_text(text)
        return path

    def test_real_and_complex(self):
        path = self.write(" 1e3 0.5 1e3 2.0\n 2e3 0.25 2e3 4.0\n")
        scale, (first, second) = read_wrdata(path, 2)
        self.assertEqual(list(scale), [1e3, 2e3])
        self.assertEqual(list(second), [2.0, 4.0])
        path = self.write(" 1e3 1 -2 \n 2e3 3 -4 \n")
        _, (value,) = read_wrdata(path, 1, complex_values=True)
        self.assertEqual(value[1], 3 - 4j)

    def test_garbled_and_missing(self):
        with self.assertRaises(MeasureError):
            read_wrdata(self.write(" 1e3 0.5\n 2e3 nan\n"), 1)
        with self.assertRaises(MeasureError):
            read_wrdata(self.write(" 1e3 0.5\n 2e3 x\n"), 1)
        with self.assertRaises(MeasureError):
            read_wrdata(self.write(" 1e3 0.5 7\n 2e3 0.5 7\n"), 1)
        with self.assertRaises(MeasureError):
            read_wrdata(self.write(" 1e3 0.5 1e3 1\n 2e3 0.5 3e3 1\n"), 2)
        with self.assertRaises(MeasureError):
            read_wrdata(Path(tempfile.mkdtemp()) / "absent.dat", 1)

    def test_printed_value(self):
        text = "ngspice 3 -> print x\nx = 1.5e-03\nother = 2\nx                   =  2.500000e-03\n"
        self.assertEqual(printed_value(text, "x"), 2.5e-3)
        with self.assertRaises(MeasureError):
            printed_value("x = nan\n", "x")
        with self.assertRaises(MeasureError):
            printed_value("y = 1\n", "x")


if __name__ == "__main__":
    unittest.main()


class Headroom(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 10e-6, 101)
        self.dip = 0.3 - 0.2 * np.exp(-((self.time - 5e-6) / 1e-6) ** 2)

    def test_worst_device_in_both_orders(self):
        flat = (np.full_like(self.time, -0.5), np.full_like(self.time, -0.2))
        dipping = (self.dip, np.full_like(self.time, 0.05))
        margin, index = smallest_headroom(self.time, [flat, dipping], 0, 10e-6)
        self.assertAlmostEqual(margin, 0.05, delta=1e-3)
        self.assertEqual(index, 1)
        self.assertEqual(smallest_headroom(self.time, [dipping, flat], 0, 10e-6)[1], 0)

    def test_window_counts(self):
        dipping = (self.dip, np.full_like(self.time, 0.05))
        margin, _ = smallest_headroom(self.time, [dipping], 0, 2e-6)
        self.assertGreater(margin, 0.2)

    def test_empty_refused(self):
        with self.assertRaises(MeasureError):
            smallest_headroom(self.time, [], 0, 10e-6)
        with self.assertRaises(MeasureError):
            smallest_headroom(self.time, [(self.dip, self.dip)], 20e-6, 30e-6)


class Rectification(unittest.TestCase):
    def test_level_at_zero_gives_half_normal_mean(self):
        from measure import rectified_shift
        self.assertAlmostEqual(rectified_shift(1.0, 0.0), math.sqrt(2 / math.pi), places=9)

    def test_scales_with_sigma_and_falls_with_level(self):
        from measure import rectified_shift
        self.assertAlmostEqual(rectified_shift(2e-3, 4e-3), 2 * rectified_shift(1e-3, 2e-3), places=12)
        # 2.5 sigma: density 0.01753 over 0.99379
        self.assertAlmostEqual(rectified_shift(1.0, 2.5), 0.017640, places=5)
        self.assertGreater(rectified_shift(1.0, 1.0), rectified_shift(1.0, 2.0))

    def test_bad_noise_refused(self):
        from measure import rectified_shift
        with self.assertRaises(MeasureError):
            rectified_shift(0.0, 1.0)
        with self.assertRaises(MeasureError):
            rectified_shift(1.0, float("nan"))
