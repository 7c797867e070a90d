import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from measure import MeasureError  # noqa: E402
from servo_offset import offsets_mv, record, sample_figures, spread  # noqa: E402

LOG = """Circuit: servo transconductor
v(sense)-v(vref_sh) = -5.37960e-03
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
v(sense)-v(vref_sh) = -5.33600e-03
v(sense)-v(vref_sh) = -5.25640e-03
"""


def printout(room=-5.336, cold=-0.0436, hot=0.0796):
    return f"offset_27_mv = {room}\nchange_m40_mv = {cold}\nchange_125_mv = {hot}\n"


class Offsets(unittest.TestCase):
    def test_order_and_unit(self):
        cold, room, hot = offsets_mv(LOG)
        self.assertAlmostEqual(cold, -5.3796)
        self.assertAlmostEqual(room, -5.336)
        self.assertAlmostEqual(hot, -5.2564)

    def test_garbled_value_refused(self):
        with self.assertRaises(MeasureError):
            offsets_mv(LOG.replace("-5.33600e-03", "-5.33#00e-03"))

    def test_missing_point_refused(self):
        with self.assertRaises(MeasureError):
            offsets_mv(LOG.rsplit("v(sense)", 1)[0])
        with self.assertRaises(MeasureError):
            offsets_mv("")


class Figures(unittest.TestCase):
    def test_reads_each(self):
        figures = sample_figures(printout())
        self.assertEqual(figures["change_125_mv"], 0.0796)
        self.assertEqual(figures["change_m40_mv"], -0.0436)

    def test_missing_or_repeated_refused(self):
        with self.assertRaises(MeasureError):
            sample_figures(printout().replace("change_125_mv = 0.0796\n", ""))
        with self.assertRaises(MeasureError):
            sample_figures(printout() + "change_m40_mv = 0.2\n")


class Spread(unittest.TestCase):
    def test_three_sigma_end_in_both_orders(self):
        self.assertEqual(spread([0.1, 0.3]), spread([0.3, 0.1]))
        mean, sd, end = spread([0.1, 0.3])
        self.assertAlmostEqual(mean, 0.2)
        self.assertAlmostEqual(sd, 0.141421, places=5)
        self.assertAlmostEqual(end, 0.2 + 3 * 0.141421, places=5)

    def test_negative_mean_counts_its_size(self):
        self.assertAlmostEqual(spread([-0.3, -0.1])[2], 0.2 + 3 * 0.141421, places=5)

    def test_one_sample_refused(self):
        with self.assertRaises(MeasureError):
            spread([0.1])


class Record(unittest.TestCase):
    def write(self, folder, name, text):
        (folder / name).mkdir()
        (folder / name / "command.log").write_text(text)

    def test_summary_and_failed_sample(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            self.write(folder, "tt_sample_10001", printout(hot=0.1))
            self.write(folder, "tt_sample_10002", printout(hot=0.3))
            self.write(folder, "tt_sample_10003", "servo_offset: ngspice failed\n")
            text, failed = record(folder, ["tt"], "test")
        self.assertEqual(failed, 1)
        self.assertIn("tt 10003 FAILED", text)
        self.assertIn("tt change_125_mv 2 0.2000 0.1414 0.6243", text)

    def test_missing_corner_refused(self):
        with tempfile.TemporaryDirectory() as name:
            self.write(Path(name), "tt_sample_10001", printout())
            with self.assertRaises(MeasureError):
                record(Path(name), ["tt", "ff_hot"], "test")


if __name__ == "__main__":
    unittest.main()
