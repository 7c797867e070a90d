import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import model_run  # noqa: E402
from model_check import COLUMNS, read_figures, record  # noqa: E402
from model_scurve import scurve_width  # noqa: E402
from measure import MeasureError  # noqa: E402
from model import DESIGN, csa_fit, csa_response, dac_fit, kick_charge, kick_fit, shaper_fit, shaper_tau, trip_fit  # noqa: E402

START = 1.5e-6

# a closed-form case: no preamplifier lag, so the threshold is (vth level - baseline + trip) / peak gain
KNOWN = {
    **DESIGN,
    "csa_gain_mv_fc": 0.8, "csa_rise_ns": 350.0, "csa_decay_ns": 4000.0,
    "shaper_gain_mv_fc": 10.0, "shaper_tau_ns": 800.0, "shaper_pz_ns": 4000.0, "baseline_mv": 0.5,
    "hold_level_mv": 15.0, "hold_kick_fc": 0.0, "hold_kick_ns": 300.0,
    "dac_pedestal_mv": 8.0, "dac_step_mv": 2.0, "dac_half_mv": 1.0,
    "disc_trip_mv": 2.5, "disc_hysteresis_mv": 5.0, "disc_tau_ns": 0.0, "enc_e": 2000.0,
}


def closed_form(values, code, rnd):
    level = values["dac_pedestal_mv"] + code * values["dac_step_mv"] + rnd * values["dac_half_mv"]
    return (level - values["baseline_mv"] + values["disc_trip_mv"]) / values["shaper_gain_mv_fc"]


class ModelThreshold(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.binary = model_run.build()
        cls.folder = tempfile.TemporaryDirectory()
        cls.path = Path(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def params(self, name, **changes):
        path = self.path / name
        model_run.write_params(path, {**KNOWN, **changes}, ["test case"])
        return path

    def test_closed_form(self):
        path = self.params("known.params")
        for code, rnd in ((16, 1), (5, 0), (31, 1)):
            found = model_run.threshold(path, code, rnd)
            self.assertAlmostEqual(found, closed_form(KNOWN, code, rnd), delta=0.02, msg=f"code {code} rnd {rnd}")

    def test_double_gain_halves_the_threshold(self):
        base = model_run.threshold(self.params("base.params"), 16, 1)
        double = model_run.threshold(self.params("double.params", shaper_gain_mv_fc=20.0), 16, 1)
        self.assertAlmostEqual(double, base / 2, delta=0.02)
        self.assertAlmostEqual(double, closed_form({**KNOWN, "shaper_gain_mv_fc": 20.0}, 16, 1), delta=0.02)

    def test_preamplifier_lag_raises_the_threshold(self):
        still = model_run.threshold(self.params("still.params"), 16, 1)
        slow = model_run.threshold(self.params("slow.params", disc_tau_ns=300.0), 16, 1)
        self.assertGreater(slow, still + 0.02)

    def test_noise_width_is_the_enc(self):
        # occupancy one ENC above the threshold is near 84%, and near 50% at twice the ENC
        path = self.params("noisy.params")
        center = closed_form(KNOWN, 16, 1)
        sigma = KNOWN["enc_e"] * 1.602176634e-4
        seeds = range(1, 201)
        above = np.mean([model_run.pulse(path, center + sigma, 16, 1, seed=seed)[0] > 0 for seed in seeds])
        wide = self.params("wide.params", enc_e=2 * KNOWN["enc_e"])
        above_wide = np.mean([model_run.pulse(wide, center + sigma, 16, 1, seed=seed)[0] > 0 for seed in seeds])
        self.assertTrue(0.72 < above < 0.95, above)
        self.assertTrue(0.55 < above_wide < 0.78, above_wide)

    def test_kick_lowers_the_threshold(self):
        still = model_run.threshold(self.params("unkicked.params"), 16, 1)
        kicked = model_run.threshold(self.params("kicked.params", hold_kick_fc=0.3), 16, 1)
        self.assertLess(kicked, still - 0.05)

    def test_same_seed_same_result(self):
        path = self.params("seeded.params")
        center = closed_form(KNOWN, 16, 1)
        first = [model_run.pulse(path, center, 16, 1, seed=seed)[0] for seed in range(1, 21)]
        second = [model_run.pulse(path, center, 16, 1, seed=seed)[0] for seed in range(1, 21)]
        self.assertEqual(first, second)
        self.assertTrue(0 < sum(first) < 20)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            model_run.pulse(self.path / "absent.params", 5.0, 16, 1)

    def test_garbled_file_fails(self):
        good = self.params("good.params").read_text()
        cases = {
            "number.params": good.replace("csa_rise_ns 350", "csa_rise_ns 350x"),
            "missing.params": "\n".join(line for line in good.splitlines() if not line.startswith("enc_e")),
            "unknown.params": good + "shaper_order 2\n",
            "extra_word.params": good.replace("csa_rise_ns 350", "csa_rise_ns 350 ns"),
            "repeated.params": good + "enc_e 100\n",
        }
        for name, text in cases.items():
            path = self.path / name
            path.write_text(text)
            with self.assertRaises(MeasureError, msg=name):
                model_run.pulse(path, 5.0, 16, 1)


class Params(unittest.TestCase):
    def test_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "p.params"
            model_run.write_params(path, KNOWN, ["made by a test"])
            self.assertTrue(path.read_text().startswith("# made by a test\n"))
            self.assertEqual(model_run.read_params(path), {name: KNOWN[name] for name in model_run.NAMES})

    def test_missing_or_unknown_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "p.params"
            with self.assertRaises(MeasureError):
                model_run.write_params(path, {k: v for k, v in KNOWN.items() if k != "enc_e"})
            with self.assertRaises(MeasureError):
                model_run.write_params(path, {**KNOWN, "shaper_order": 2})

    def test_typical_file_reads(self):
        path = Path(__file__).resolve().parents[1] / "model" / "typical.params"
        self.assertTrue(path.read_text().startswith("# generated by"))
        model_run.read_params(path)


def csa_wave(gain=0.8, rise=50e-9, decay=4e-6, charge=2.0, sign=-1, length=14e-6):
    time = np.linspace(0, length, 14001)
    late = np.clip(time - START, 0, None)
    shape = (1 - np.exp(-late / rise)) * np.exp(-late / decay)
    return time, 1.0 + sign * charge * gain * 1e-3 * shape


class CsaFit(unittest.TestCase):
    def test_known_answers(self):
        time, csa = csa_wave()
        found = csa_fit(time, csa, START, 2.0)
        late = np.clip(time - START, 0, None)
        peak = np.max((1 - np.exp(-late / 50e-9)) * np.exp(-late / 4e-6))
        self.assertAlmostEqual(found["csa_gain_mv_fc"], 0.8 * peak, delta=0.005)
        self.assertAlmostEqual(found["csa_decay_ns"], 4000, delta=40)
        # without the decay a single pole rises 10-90% in tau ln 9
        steady = csa_fit(*csa_wave(decay=400e-6), START, 2.0)["csa_rise_ns"]
        self.assertAlmostEqual(steady, 50 * math.log(9), delta=3)
        slow = csa_fit(*csa_wave(rise=100e-9, decay=400e-6), START, 2.0)["csa_rise_ns"]
        self.assertAlmostEqual(slow / steady, 2.0, delta=0.05)

    def test_factor_two(self):
        slow = csa_fit(*csa_wave(decay=8e-6), START, 2.0)["csa_decay_ns"]
        fast = csa_fit(*csa_wave(decay=4e-6), START, 2.0)["csa_decay_ns"]
        self.assertAlmostEqual(slow / fast, 2.0, delta=0.05)
        double = csa_fit(*csa_wave(gain=1.6), START, 2.0)["csa_gain_mv_fc"]
        single = csa_fit(*csa_wave(gain=0.8), START, 2.0)["csa_gain_mv_fc"]
        self.assertAlmostEqual(double / single, 2.0, delta=0.01)

    def test_garbled_refused(self):
        with self.assertRaises(MeasureError):
            csa_fit(*csa_wave(sign=1), START, 2.0)
        with self.assertRaises(MeasureError):
            csa_fit(*csa_wave(length=5e-6), START, 2.0)
        with self.assertRaises(MeasureError):
            csa_fit(*csa_wave(), START, 0.0)


def shaper_wave(gain=10.0, tau=1e-6, charge=2.0, baseline=0.4e-3, sign=1):
    time = np.linspace(0, 8e-6, 8001)
    late = np.clip(time - START, 0, None)
    vref = np.full_like(time, 0.4)
    return time, vref + baseline + sign * charge * gain * 1e-3 * (late / tau) * np.exp(1 - late / tau), vref


CSA = {"csa_gain_mv_fc": 0.8, "csa_rise_ns": 330.0, "csa_decay_ns": 4500.0}


def kick_waves(kick=0.4, stay=250e-9, edge=2.2e-6, small=1.0, large=2.0):
    """csa outputs of a small pulse and of a large one whose hold couples kick fC onto the input at its
    edge, which leaves stay later."""
    time = np.linspace(0, 14e-6, 14001)

    def response(charge, at):
        return -charge * CSA["csa_gain_mv_fc"] * 1e-3 * csa_response(time - at, CSA["csa_rise_ns"],
                                                                   CSA["csa_decay_ns"])

    hold = np.where(time > edge, 1.8, 0.0)
    kicked = response(kick, edge) - response(kick, edge + stay)
    return time, 1.0 + response(small, START), 1.0 + response(large, START) + kicked, hold


class KickFit(unittest.TestCase):
    def test_known_answers_both_signs(self):
        for kick, stay in ((0.4, 250e-9), (-0.2, 600e-9), (0.8, 100e-9)):
            found = kick_fit(*kick_waves(kick=kick, stay=stay), START, 1.0, 2.0, CSA)
            self.assertAlmostEqual(found["hold_kick_fc"], kick, delta=0.01, msg=kick)
            self.assertAlmostEqual(found["hold_kick_ns"], stay * 1e9, delta=10, msg=kick)
            self.assertAlmostEqual(found["hold_kick_onset_ns"], 0, delta=10, msg=kick)

    def test_response_peaks_near_one(self):
        time = np.linspace(0, 10e-6, 10001)
        shape = csa_response(time, 330.0, 4500.0)
        self.assertAlmostEqual(shape.max(), 0.87, delta=0.03)
        self.assertEqual(shape[0], 0.0)

    def test_no_hold_refused(self):
        time, small, large, hold = kick_waves()
        with self.assertRaises(MeasureError):
            kick_fit(time, small, large, np.zeros_like(hold), START, 1.0, 2.0, CSA)
        with self.assertRaises(MeasureError):
            kick_fit(time, small, large, np.full_like(hold, 1.8), START, 1.0, 2.0, CSA)
        with self.assertRaises(MeasureError):
            kick_fit(time, small, large, hold, START, 2.0, 1.0, CSA)


class KickCharge(unittest.TestCase):
    def test_share_of_the_closed_form(self):
        # 8 + 32 + 1 - 0.5 + 2.5 = 43 mV over 10 mV/fC, nine tenths of it
        self.assertAlmostEqual(kick_charge(KNOWN), 0.9 * 4.3, delta=1e-9)
        self.assertAlmostEqual(kick_charge({**KNOWN, "shaper_gain_mv_fc": 20.0}), 0.9 * 2.15, delta=1e-9)

    def test_below_the_hold_or_zero_refused(self):
        with self.assertRaises(MeasureError):
            kick_charge({**KNOWN, "hold_level_mv": 40.0})
        with self.assertRaises(MeasureError):
            kick_charge({**KNOWN, "dac_pedestal_mv": -60.0})


class ShaperFit(unittest.TestCase):
    def test_known_answers(self):
        time, shaper, vref = shaper_wave()
        found = shaper_fit(time, shaper, vref, START, 2.0)
        self.assertAlmostEqual(found["shaper_gain_mv_fc"], 10.0, delta=0.01)
        self.assertAlmostEqual(found["shaper_peak_ns"], 1000, delta=2)
        self.assertAlmostEqual(found["baseline_mv"], 0.4, delta=1e-6)

    def test_factor_two_and_sign(self):
        found = shaper_fit(*shaper_wave(gain=20.0, tau=2e-6, baseline=-0.4e-3), START, 2.0)
        self.assertAlmostEqual(found["shaper_gain_mv_fc"], 20.0, delta=0.02)
        self.assertAlmostEqual(found["shaper_peak_ns"], 2000, delta=2)
        self.assertAlmostEqual(found["baseline_mv"], -0.4, delta=1e-6)

    def test_garbled_refused(self):
        with self.assertRaises(MeasureError):
            shaper_fit(*shaper_wave(sign=-1), START, 2.0)
        time, shaper, vref = shaper_wave()
        with self.assertRaises(MeasureError):
            shaper_fit(time[time > START], shaper[time > START], vref[time > START], START, 2.0)


class ShaperTau(unittest.TestCase):
    def test_crrc_peaks_at_its_time_constant(self):
        # with a fast csa and the zero on the decay, CR-RC peaks at tau, two steps after the charge
        self.assertAlmostEqual(shaper_tau(1020.0, 1.0, 4000.0, 4000.0), 1000.0, delta=12)

    def test_rise_takes_part_of_the_peaking_time(self):
        fast = shaper_tau(1000.0, 1.0, 4000.0, 4000.0)
        slow = shaper_tau(1000.0, 400.0, 4000.0, 4000.0)
        self.assertLess(slow, fast - 50)
        self.assertAlmostEqual(shaper_tau(2020.0, 1.0, 4000.0, 4000.0), 2000.0, delta=20)

    def test_garbled_refused(self):
        with self.assertRaises(MeasureError):
            shaper_tau(-1000.0, 350.0, 4000.0, 4000.0)
        with self.assertRaises(MeasureError):
            shaper_tau(1000.0, 0.0, 4000.0, 4000.0)


class DacFit(unittest.TestCase):
    def test_known_answers(self):
        found = dac_fit({(0, 0): 0.0087, (15, 0): 0.0087 + 15 * 0.00215, (0, 1): 0.0087 + 0.001})
        self.assertAlmostEqual(found["dac_pedestal_mv"], 8.7, delta=1e-9)
        self.assertAlmostEqual(found["dac_step_mv"], 2.15, delta=1e-9)
        self.assertAlmostEqual(found["dac_half_mv"], 1.0, delta=1e-9)

    def test_garbled_refused(self):
        with self.assertRaises(MeasureError):
            dac_fit({(0, 0): 0.0087, (15, 0): 0.04})
        with self.assertRaises(MeasureError):
            dac_fit({(0, 0): 0.04, (15, 0): 0.0087, (0, 1): 0.041})


def core_ramp(slope, trip=2e-3, hysteresis=5e-3, tau=100e-9, level=8.7e-3, low=-10e-3, high=25e-3):
    """A ramp up and back down on inp - vref with a comparator behind a first-order preamplifier."""
    rise = (high - low) / slope
    step = min(rise / 20000, 1e-9)
    time = np.arange(0, 2 * rise + 2e-6, step)
    ramp = np.where(time < rise, low + slope * time, np.maximum(high - slope * (time - rise), low))
    amplified = np.empty_like(ramp)
    state = ramp[0] - level
    decay = math.exp(-step / tau)
    for index, value in enumerate(ramp - level):
        state = value + (state - value) * decay
        amplified[index] = state
    hit = np.zeros_like(ramp)
    high_now = False
    for index, value in enumerate(amplified):
        high_now = value > trip if not high_now else value > trip - hysteresis
        hit[index] = 1.8 if high_now else 0.0
    return time, ramp, np.full_like(ramp, level), hit


class TripFit(unittest.TestCase):
    def test_known_answers(self):
        found = trip_fit(core_ramp(0.5e3), core_ramp(24e3, low=-30e-3, high=90e-3), 1.8)
        self.assertAlmostEqual(found["disc_trip_mv"], 2.05, delta=0.05)
        self.assertAlmostEqual(found["disc_hysteresis_mv"], 5.0, delta=0.1)
        self.assertAlmostEqual(found["disc_tau_ns"], 100, delta=5)

    def test_factor_two(self):
        found = trip_fit(core_ramp(0.5e3, trip=4e-3, tau=200e-9), core_ramp(24e3, trip=4e-3, tau=200e-9, low=-30e-3,
                                                                             high=90e-3), 1.8)
        self.assertAlmostEqual(found["disc_trip_mv"], 4.1, delta=0.05)
        self.assertAlmostEqual(found["disc_tau_ns"], 200, delta=8)

    def test_swapped_ramps_refused(self):
        with self.assertRaises(MeasureError):
            trip_fit(core_ramp(24e3, low=-30e-3, high=90e-3), core_ramp(0.5e3), 1.8)

    def test_no_trip_refused(self):
        with self.assertRaises(MeasureError):
            trip_fit(core_ramp(0.5e3, trip=30e-3), core_ramp(24e3, low=-30e-3, high=90e-3), 1.8)


class ScurveWidth(unittest.TestCase):
    def curve(self, centre=4.0, width=0.3):
        charges = centre + 0.3 * np.linspace(-3, 3, 13)
        return charges, [0.5 * (1 + math.erf((q - centre) / (width * math.sqrt(2)))) for q in charges]

    def test_known_answers(self):
        centre, width = scurve_width(*self.curve())
        self.assertAlmostEqual(centre, 4.0, delta=0.01)
        self.assertAlmostEqual(width, 0.3, delta=0.015)
        centre, width = scurve_width(*self.curve(centre=4.1, width=0.6))
        self.assertAlmostEqual(centre, 4.1, delta=0.02)
        self.assertAlmostEqual(width, 0.6, delta=0.03)

    def test_garbled_refused(self):
        charges, occupancies = self.curve()
        with self.assertRaises(MeasureError):
            scurve_width(charges[::-1], occupancies[::-1])
        with self.assertRaises(MeasureError):
            scurve_width(charges, [value * 0.5 for value in occupancies])
        with self.assertRaises(MeasureError):
            scurve_width(charges, [value * 1.5 for value in occupancies])


class ModelCheck(unittest.TestCase):
    def log(self, err=0.05):
        return "".join(f"{name} = {index + 1.5}\n" for index, name in enumerate(COLUMNS) if name != "err_fc") + \
            f"err_fc = {err}\nrunning text\n"

    def test_figures_read(self):
        text = self.log().replace("running text\n", "")
        figures = read_figures(text)
        self.assertEqual(figures["q_model_fc"], 1.5)
        self.assertEqual(figures["err_fc"], 0.05)

    def test_garbled_or_missing_refused(self):
        with self.assertRaises(MeasureError):
            read_figures(self.log())
        with self.assertRaises(MeasureError):
            read_figures("err_fc = 0.1\n")

    def test_record_judges_each_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            for corner, err in (("tt", 0.05), ("ss_cold", 0.35)):
                log = Path(folder) / "model" / corner / "command.log"
                log.parent.mkdir(parents=True)
                log.write_text(self.log(err).replace("running text\n", ""))
            lines, good = record(folder, ["tt", "ss_cold", "ff_hot"])
        self.assertFalse(good)
        self.assertTrue(lines[1].startswith("tt ") and lines[1].endswith(" met"))
        self.assertTrue(lines[2].endswith(" MISSED"))
        self.assertIn("FAILED", lines[3])
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "model" / "tt" / "command.log"
            log.parent.mkdir(parents=True)
            log.write_text(self.log(0.05).replace("running text\n", ""))
            self.assertTrue(record(folder, ["tt"])[1])


if __name__ == "__main__":
    unittest.main()
