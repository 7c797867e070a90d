import math
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from drift import buffer_probe, drift_shares, open_loop, step_response, trip_mv  # noqa: E402
from measure import MeasureError  # noqa: E402

START = 1.5e-6


def pulse(charge_fc=2.0, csa_mv_fc=0.8, rise=100e-9, shaper_mv_fc=10.0, csa_sign=-1):
    """A csa step with a single-pole edge and a CR-RC shaper pulse peaking 1 us after START."""
    time = np.linspace(0, 4.5e-6, 9001)
    late = np.clip(time - START, 0, None)
    csa = 1.0 + csa_sign * charge_fc * csa_mv_fc * 1e-3 * (1 - np.exp(-late / rise)) * (time > START)
    tau = 1e-6
    shaper = 0.4 + charge_fc * shaper_mv_fc * 1e-3 * (late / tau) * np.exp(1 - late / tau)
    return time, csa, shaper


class Step(unittest.TestCase):
    def test_known_gains_and_edge(self):
        figures = step_response(*pulse(), START, 2.0)
        self.assertAlmostEqual(figures["csa"], 0.8, delta=0.01)
        self.assertAlmostEqual(figures["shaper"], 10.0, delta=0.05)
        # single pole: 10-90% is tau ln 9
        self.assertAlmostEqual(figures["rise"], 100 * math.log(9), delta=3)
        self.assertAlmostEqual(figures["peaking"], 1.0, delta=0.002)

    def test_later_peak_reads_later(self):
        time, csa, shaper = pulse()
        late = np.clip(time - START, 0, None)
        slow = 0.4 + 0.02 * (late / 1.3e-6) * np.exp(1 - late / 1.3e-6)
        self.assertAlmostEqual(step_response(time, csa, slow, START, 2.0)["peaking"], 1.3, delta=0.002)

    def test_slower_edge_reads_slower(self):
        fast = step_response(*pulse(rise=50e-9), START, 2.0)["rise"]
        slow = step_response(*pulse(rise=200e-9), START, 2.0)["rise"]
        self.assertAlmostEqual(slow / fast, 4.0, delta=0.2)

    def test_charge_scales_the_gain(self):
        figures = step_response(*pulse(charge_fc=4.0), START, 2.0)
        self.assertAlmostEqual(figures["csa"], 1.6, delta=0.02)

    def test_rising_csa_refused(self):
        with self.assertRaises(MeasureError):
            step_response(*pulse(csa_sign=1), START, 2.0)

    def test_no_baseline_refused(self):
        time, csa, shaper = pulse()
        keep = time > START
        with self.assertRaises(MeasureError):
            step_response(time[keep], csa[keep], shaper[keep], START, 2.0)
        with self.assertRaises(MeasureError):
            step_response(time, csa, shaper, START, 0.0)


class OpenLoop(unittest.TestCase):
    def sweep(self, gain=1000.0, pole=50e3, sign=-1):
        freq = np.logspace(2, 9, 141)
        return freq, sign * gain / (1 + 1j * freq / pole)

    def test_known_gain_and_unity(self):
        level, unity = open_loop(*self.sweep())
        self.assertAlmostEqual(level, 20 * math.log10(1000 / abs(1 + 1j * 1e3 / 50e3)), delta=0.05)
        self.assertAlmostEqual(unity / 50e6, 1.0, delta=0.02)

    def test_lower_gain_reads_lower(self):
        low, _ = open_loop(*self.sweep(gain=500.0))
        high, _ = open_loop(*self.sweep(gain=2000.0))
        self.assertAlmostEqual(high - low, 20 * math.log10(4), delta=0.05)

    def test_non_inverting_refused(self):
        with self.assertRaises(MeasureError):
            open_loop(*self.sweep(sign=1))

    def test_sweep_must_cover_the_point(self):
        freq, gain = self.sweep()
        with self.assertRaises(MeasureError):
            open_loop(freq[freq > 2e3], gain[freq > 2e3])


def row(csa=0.8, ratio=12.5, dac=40.0, servo=2.0, trip=2.0):
    shaper = csa * ratio
    return {"csa": csa, "shaper": shaper, "dac": dac, "servo": servo, "q": (dac - servo + trip) / shaper}


class Shares(unittest.TestCase):
    def check_sum(self, rows, shares):
        for celsius, parts in shares.items():
            self.assertAlmostEqual(sum(parts.values()), rows[celsius]["q"] - rows[27.0]["q"], places=9)

    def test_each_part_alone(self):
        rows = {27.0: row(), -40.0: row(dac=41.0), 125.0: row(csa=0.784)}
        shares = drift_shares(rows)
        self.assertAlmostEqual(shares[-40.0]["dac"], 0.1, places=9)
        for part in ("csa", "shaper", "servo", "trip"):
            self.assertAlmostEqual(shares[-40.0][part], 0.0, places=9)
        self.assertAlmostEqual(shares[125.0]["csa"], 4.0 / 0.98 - 4.0, places=9)
        for part in ("shaper", "dac", "servo", "trip"):
            self.assertAlmostEqual(shares[125.0][part], 0.0, places=9)
        self.check_sum(rows, shares)

    def test_signs_of_servo_trip_and_shaper(self):
        # a higher baseline lowers the threshold, a later trip and a lower shaper gain raise it
        rows = {27.0: row(), -40.0: row(servo=3.0), 125.0: row(trip=2.5, ratio=12.0)}
        shares = drift_shares(rows)
        self.assertAlmostEqual(shares[-40.0]["servo"], -0.1, places=9)
        self.assertAlmostEqual(shares[125.0]["trip"], 0.05, places=9)
        self.assertGreater(shares[125.0]["shaper"], 0.15)
        self.assertAlmostEqual(shares[125.0]["csa"], 0.0, places=9)
        self.check_sum(rows, shares)

    def test_order_of_rows_does_not_matter(self):
        rows = {27.0: row(), -40.0: row(dac=39.0, csa=0.81), 125.0: row(servo=1.0, ratio=12.8)}
        backwards = dict(reversed(list(rows.items())))
        self.assertEqual(drift_shares(rows), drift_shares(backwards))

    def test_trip_from_the_threshold(self):
        self.assertAlmostEqual(trip_mv(row(trip=1.7)), 1.7, places=9)

    def test_bad_rows_refused(self):
        with self.assertRaises(MeasureError):
            drift_shares({-40.0: row(), 125.0: row()})
        broken = row()
        del broken["servo"]
        with self.assertRaises(MeasureError):
            drift_shares({27.0: row(), -40.0: broken})
        with self.assertRaises(MeasureError):
            drift_shares({27.0: row(), -40.0: row(csa=-0.8)})


EXTRACTED = """.subckt tcore inp vref iref ib c0 c1 c2 c3 c4 rnd hit vth vdd vss
X0 xtdac_vb xtdac_g vss vss sky130_fd_pr__nfet_01v8 w=17.8 l=5
.ends tcore
"""
SCHEMATIC = """.subckt tcore inp vref iref ib c0 c1 c2 c3 c4 rnd hit vth vdd vss
xtdac c0 c1 c2 c3 c4 rnd vref vth iref vdd vss tdac
.ends
.subckt tdac c0 c1 c2 c3 c4 rnd vref vth iref vdd vss
.ends
"""


class BufferProbe(unittest.TestCase):
    def test_extracted(self):
        self.assertEqual(buffer_probe(EXTRACTED), "xchannel.xtcore.xtdac_vb")

    def test_schematic(self):
        self.assertEqual(buffer_probe(SCHEMATIC), "xchannel.xtcore.xtdac.vb")

    def test_neither_refused(self):
        with self.assertRaises(MeasureError):
            buffer_probe(EXTRACTED.replace("xtdac_vb", "net12"))

    def test_no_tcore_refused(self):
        with self.assertRaises(MeasureError):
            buffer_probe(SCHEMATIC.replace("tcore", "core"))


if __name__ == "__main__":
    unittest.main()


class GainRun(unittest.TestCase):
    """The gain pulse steps down under the threshold until it does not fire."""

    def run_with(self, fires_above_fc):
        import drift
        import thr

        charges = []

        def fake_pulse_run(spice, folder, code, celsius, vdd, buffer, charge_fc):
            charges.append(charge_fc)
            if charge_fc > fires_above_fc:
                raise drift.GainPulseFired(f"{charge_fc} fired")
            return {"charge": charge_fc}

        original = drift.pulse_run
        drift.pulse_run = fake_pulse_run
        try:
            return drift.gain_run(None, None, 14, 27.0, 1.8, "vb", 4.0), charges, thr.RESOLUTION_FC
        finally:
            drift.pulse_run = original

    def test_first_step_when_it_does_not_fire(self):
        row, charges, resolution = self.run_with(10.0)
        self.assertEqual(charges, [4.0 - resolution])
        self.assertAlmostEqual(row["charge"], 4.0 - resolution)

    def test_steps_down_past_a_firing_pulse(self):
        row, charges, resolution = self.run_with(4.0 - 1.5 * resolution_fc())
        self.assertEqual(len(charges), 2)
        self.assertAlmostEqual(row["charge"], 4.0 - 2 * resolution_fc())

    def test_every_pulse_firing_fails(self):
        with self.assertRaises(MeasureError):
            self.run_with(0.0)


def resolution_fc():
    import thr

    return thr.RESOLUTION_FC
