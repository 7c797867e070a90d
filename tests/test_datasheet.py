import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from datasheet import (corner_curves, figure_table, fill, noise_rows, pending_table, powerup_sentence, record_table,
                       scurve_points,  # noqa: E402
                       signoff_table)
from measure import MeasureError  # noqa: E402

RECORD = """# written by a generator
# another comment

corner temp q_untrimmed_fc q_fc
tt     125  4.2 3.9
tt     -40  4.4 4.2
ff_hot 27   3.8 4.0
# a later record
name = value

corner runs
tt 1
"""


class Record(unittest.TestCase):
    def test_first_table_only(self):
        rows = record_table(RECORD)
        self.assertEqual(rows[0], ["corner", "temp", "q_untrimmed_fc", "q_fc"])
        self.assertEqual(len(rows), 4)

    def test_figure_line_ends_the_table(self):
        rows = record_table("a b c\n1 2 3\nsame_code = yes\n4 5 6\n")
        self.assertEqual(rows, [["a", "b", "c"], ["1", "2", "3"]])

    def test_ragged_row_fails(self):
        with self.assertRaises(MeasureError):
            record_table("a b c\n1 2\n")

    def test_no_table_fails(self):
        with self.assertRaises(MeasureError):
            record_table("# only a comment\n")

    def test_curves_sorted_by_temperature(self):
        curves = corner_curves(record_table(RECORD))
        self.assertEqual(curves["tt"], [(-40.0, 4.4, 4.2), (125.0, 4.2, 3.9)])
        self.assertEqual(curves["ff_hot"], [(27.0, 3.8, 4.0)])

    def test_curves_need_their_columns(self):
        with self.assertRaises(MeasureError):
            corner_curves([["corner", "temp", "q_fc"], ["tt", "27", "4.0"]])


class Sources(unittest.TestCase):
    def test_signoff_table(self):
        text = "| Row | Limit |\n|---|---|\n| power | at most 600 |\n"
        self.assertEqual(signoff_table(text).count("\n"), 2)
        with self.assertRaises(MeasureError):
            signoff_table("| Row | Limit |\n|---|---|\n")

    def test_powerup(self):
        text = ("# written\npowerup tt: ready_ms=20.73, flags=1\npowerup ss_cold: ready_ms=34.92, flags=1\n"
                "powerup ff_hot: ready_ms=12.45, flags=1\n")
        self.assertEqual(powerup_sentence(text), "20.7 ms at tt, 34.9 ms at ss_cold, 12.4 ms at ff_hot")
        with self.assertRaises(MeasureError):
            powerup_sentence(text.replace("ff_hot", "ff"))

    def test_noise_shares(self):
        logs = {"tt": "enc_e = 2082\nshare_xcsa_xm1_e = 1128\nshare_others_e = 1022\n",
                "ff_hot": "enc_e = 2236\nshare_xcsa_xm1_e = 1300\n"}
        table = noise_rows(logs)
        self.assertEqual(table["tt"]["shares"], {"xcsa_xm1": 1128.0, "others": 1022.0})
        self.assertEqual(table["ff_hot"]["enc"], 2236.0)
        with self.assertRaises(MeasureError):
            noise_rows({"tt": "enc_e = 2082\n"})
        with self.assertRaises(MeasureError):
            noise_rows({"tt": "share_xcsa_xm1_e = 1128\n"})

    def test_figures(self):
        table = figure_table("# record\nslack_slow_ns = 0.625\narea_um2 = 7598.61\n",
                             {"slack_slow_ns": "slow slack", "area_um2": "area"})
        self.assertIn("| slow slack | 0.625 |", table)
        self.assertIn("| area | 7598.61 |", table)
        with self.assertRaises(MeasureError):
            figure_table("slack_slow_ns = 0.625\n", {"slack_fast_ns": "fast slack"})

    def test_scurve(self):
        text = "# record\ncode = 14\ncharge_fc occupancy\n3.8 0.1\n4.1 0.5\n4.4 0.9\n"
        self.assertEqual(scurve_points(text), [(3.8, 0.1), (4.1, 0.5), (4.4, 0.9)])
        with self.assertRaises(MeasureError):
            scurve_points("code = 14\n")
        with self.assertRaises(MeasureError):
            scurve_points("charge_fc occupancy\n3.8 1.5\n4.1 0.5\n4.4 0.9\n")
        with self.assertRaises(MeasureError):
            scurve_points("charge_fc occupancy\n3.8 x\n4.1 0.5\n4.4 0.9\n")

    def test_pending(self):
        table = pending_table("model the model is not built\nflow the flow | is not run\n")
        self.assertIn("| `flow` | the flow / is not run |", table)
        with self.assertRaises(MeasureError):
            pending_table("model\n")


class Fill(unittest.TestCase):
    def test_every_placeholder_and_picture(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "a.png").write_bytes(b"png")
            self.assertEqual(fill("x {{one}} ![a](a.png)", {"one": "1"}, folder), "x 1 ![a](a.png)")
            with self.assertRaises(MeasureError):
                fill("x {{one}} {{two}}", {"one": "1"}, folder)
            with self.assertRaises(MeasureError):
                fill("![b](b.png)", {}, folder)


if __name__ == "__main__":
    unittest.main()
