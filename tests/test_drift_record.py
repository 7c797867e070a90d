import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from drift_record import PARTS, TAGS, read_runs, sample_figures, summary, write  # noqa: E402
from measure import MeasureError  # noqa: E402


def printout(code=16, drift=(0.10, -0.20), servo=(0.04, -0.08)):
    lines = [f"code = {code}", "csa_gain_27_mv_fc = 0.78"]
    for tag, change, share in zip(TAGS, drift, servo):
        lines.append(f"drift_{tag}_fc = {change}")
        for part in PARTS:
            lines.append(f"share_{part}_{tag}_fc = {share if part == 'servo' else 0.01}")
    return "\n".join(lines) + "\n"


class Figures(unittest.TestCase):
    def test_reads_each_figure(self):
        figures = sample_figures(printout())
        self.assertEqual(figures["drift_125_fc"], -0.20)
        self.assertEqual(figures["share_servo_m40_fc"], 0.04)
        self.assertEqual(figures["code"], 16)

    def test_missing_or_repeated_refused(self):
        with self.assertRaises(MeasureError):
            sample_figures(printout().replace("share_trip_125_fc = 0.01\n", ""))
        with self.assertRaises(MeasureError):
            sample_figures(printout() + "drift_m40_fc = 0.3\n")
        with self.assertRaises(MeasureError):
            sample_figures("")


class Spread(unittest.TestCase):
    def test_mean_spread_and_largest_in_both_orders(self):
        samples = {"1": sample_figures(printout(drift=(0.1, -0.1))), "2": sample_figures(printout(drift=(0.3, -0.5)))}
        table = summary(samples)
        mean, sd, largest = table["drift_125_fc"]
        self.assertAlmostEqual(mean, -0.3)
        self.assertAlmostEqual(sd, 0.2828427, places=6)
        self.assertAlmostEqual(largest, -0.5)
        swapped = summary({"1": samples["2"], "2": samples["1"]})
        self.assertEqual(swapped["drift_125_fc"], table["drift_125_fc"])
        self.assertAlmostEqual(table["drift_m40_fc"][2], 0.3)

    def test_one_sample_refused(self):
        with self.assertRaises(MeasureError):
            summary({"1": sample_figures(printout())})


class Runs(unittest.TestCase):
    def test_failed_sample_stays_in_the_record(self):
        with tempfile.TemporaryDirectory() as folder:
            for seed, text in (("10001", printout()), ("10002", printout(drift=(0.2, -0.3))), ("10003", "drift: ngspice failed\n")):
                run = Path(folder) / f"ff_hot_sample_{seed}"
                run.mkdir()
                (run / "command.log").write_text(text)
            samples, failed = read_runs(folder, "ff_hot")
            self.assertEqual(sorted(samples), ["10001", "10002"])
            self.assertEqual(list(failed), ["10003"])
            record = Path(folder) / "drift.txt"
            write(samples, failed, "ff_hot", "signoff sim", record)
            text = record.read_text()
            self.assertIn("ff_hot 10003 FAILED", text)
            self.assertIn("drift_125_fc -0.2500", text)

    def test_no_runs_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                read_runs(folder, "ff_hot")
