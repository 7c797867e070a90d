import json
import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "records"
sys.path.insert(0, str(ROOT / "scripts"))

from crossings import bench_status, parse_blocks, write_record as write_crossings  # noqa: E402
from mc_histogram import bins, plot  # noqa: E402
from measure import MeasureError  # noqa: E402
from records import bench_messages, describe_corner, parse_sim, read_config, row_limit  # noqa: E402
from thr import append_record, parse_temps, temperature_tag  # noqa: E402
from thr_record import (code_ok, read_entries, read_record, record_rows, summary_rows,  # noqa: E402
                        write_record as write_thr)

BENCHES = ["pm", "dac", "func", "startup"]
TEMPS = [-40.0, 27.0, 125.0]


def sim_text():
    return (CASES / "sim_crossing.txt").read_text()


class Printout(unittest.TestCase):
    def test_figures_failures_and_rows(self):
        parsed = parse_sim(sim_text(), "ff_hot_lv", BENCHES)
        self.assertEqual(dict(parsed["figures"]["pm"])["csa_100pf_deg"], "95.71")
        self.assertEqual(dict(parsed["figures"]["startup"])["settle_us"], "61.2")
        self.assertIn("never asserted done", parsed["failures"]["func"])
        self.assertNotIn("func", parsed["figures"])
        states = {name: state for name, state, _, _ in parsed["rows"]}
        self.assertEqual(states, {"csa_pm_0pf": "met", "csa_pm_100pf": "met", "bias_startup": "missed",
                                  "function_corners": "not measured"})
        self.assertTrue(parsed["netlists"].startswith("Schematic of csa"))

    def test_long_figure_list_counts_the_rest(self):
        text = sim_text().replace("settle_1ms_us=61.2\n", "settle_1ms_us=61.2 and 3 more\n")
        parsed = parse_sim(text, "ff_hot_lv", BENCHES)
        self.assertEqual(dict(parsed["figures"]["startup"])["settle_1ms_us"], "61.2")
        self.assertNotIn("startup", parsed["failures"])
        self.assertTrue(any("startup and 3 more" in note for note in parsed["notes"]))
        for garbled in ("settle_1ms_us=61.2 and more\n", "settle_1ms_us=61.2 and three more\n"):
            parsed = parse_sim(sim_text().replace("settle_1ms_us=61.2\n", garbled), "ff_hot_lv", BENCHES)
            self.assertIn("startup", parsed["failures"])
            self.assertNotIn("startup", parsed["figures"])

    def test_other_corner_is_not_understood(self):
        with self.assertRaises(MeasureError):
            parse_sim(sim_text(), "ss_cold_hv", BENCHES)

    def test_garbled_line_refused(self):
        with self.assertRaises(MeasureError):
            parse_sim(sim_text() + "Traceback (most recent call last):\n", "ff_hot_lv", BENCHES)
        with self.assertRaises(MeasureError):
            parse_sim(sim_text() + "row csa_pm_0pf, waived: 1 deg\n", "ff_hot_lv", BENCHES)

    def test_silent_bench_refused(self):
        with self.assertRaises(MeasureError):
            parse_sim(sim_text(), "ff_hot_lv", BENCHES + ["loops"])
        text = "\n".join(line for line in sim_text().splitlines() if not line.startswith("Not a sign-off"))
        with self.assertRaises(MeasureError):
            parse_sim(text, "ff_hot_lv", BENCHES)

    def test_messages_by_corner(self):
        text = ("thr_temps tt mismatch: code=17..18(sigma 0.707), err_fc_max=0.1..0.2(sigma 0.05)\n"
                "thr_temps ss_cold mismatch: 2 of 3 runs failed: the command of bench thr_temps exited with 1: x = 1\n"
                "thr_temps ff_hot sample 10002: exited with 1\n")
        said = bench_messages(text, "thr_temps")
        self.assertEqual(set(said), {"ss_cold", "ff_hot"})
        self.assertIn("2 of 3 runs failed", said["ss_cold"])


class Config(unittest.TestCase):
    def test_includes_are_followed(self):
        own, corners, rows = read_config("tests/cases/records/top.toml")
        self.assertEqual([corner["name"] for corner in own], ["ff_hot_lv"])
        self.assertEqual(set(corners), {"tt", "ff_hot_lv"})
        self.assertEqual(row_limit(rows, "threshold_trimmed"), 0.5)
        self.assertEqual(describe_corner(corners["ff_hot_lv"]), "ff, 1.62 V, 125 C, res low, cap low")

    def test_repeated_corner_and_missing_file_refused(self):
        with self.assertRaises(MeasureError):
            read_config("tests/cases/records/repeated.toml")
        with self.assertRaises(MeasureError):
            read_config("tests/cases/records/nothing.toml")

    def test_row_without_max_refused(self):
        _, _, rows = read_config("tests/cases/records/top.toml")
        with self.assertRaises(MeasureError):
            row_limit(rows, "csa_pm_0pf")
        with self.assertRaises(MeasureError):
            row_limit(rows, "enc")

    def test_locked_limit_is_read(self):
        _, corners, rows = read_config("signoff/channel.toml")
        self.assertEqual(row_limit(rows, "threshold_trimmed"), 0.5)
        self.assertEqual(row_limit(rows, "threshold_trimmed_stretch"), 0.3)
        self.assertEqual(set(corners), {"tt", "ss_cold", "ff_hot"})

    def test_crossings_are_not_locked_corners(self):
        own, corners, _ = read_config("benches/crossings.toml")
        _, locked, _ = read_config("signoff/channel.toml")
        self.assertTrue(own)
        for corner in own:
            self.assertNotIn(corner["name"], locked)
            same = [name for name, other in locked.items()
                    if all(other.get(key) == corner.get(key) for key in ("process", "vdd", "temp", "res", "cap"))]
            self.assertEqual(same, [], corner["name"])


class Crossings(unittest.TestCase):
    rows = {"csa_pm_0pf": {"name": "csa_pm_0pf", "figure": "pm.csa_0pf_deg"},
            "csa_pm_100pf": {"name": "csa_pm_100pf", "figure": "pm.csa_100pf_deg"},
            "bias_startup": {"name": "bias_startup", "figure": "startup.settle_us"},
            "function_corners": {"name": "function_corners", "figure": "func.errors"}}

    def test_blocks(self):
        self.assertEqual(parse_blocks(["csa=pm", "bias=startup,loops"]),
                         [("csa", "pm"), ("bias", "startup"), ("bias", "loops")])
        for word in ("csa", "=pm", "csa=", "bias=startup,"):
            with self.assertRaises(MeasureError, msg=word):
                parse_blocks([word])

    def test_status_of_each_bench(self):
        parsed = parse_sim(sim_text(), "ff_hot_lv", BENCHES)
        self.assertEqual(bench_status("pm", parsed, self.rows), "met")
        self.assertEqual(bench_status("startup", parsed, self.rows), "missed")
        self.assertEqual(bench_status("func", parsed, self.rows), "failed")
        self.assertEqual(bench_status("dac", parsed, self.rows), "no row")

    def test_missed_row_wins_in_both_orders(self):
        rows = dict(self.rows, pm_extra={"name": "pm_extra", "figure": "pm.csa_0pf_ugf_hz"})
        met = ("csa_pm_0pf", "met", "met on the schematic", "")
        missed = ("pm_extra", "missed", "missed on the schematic", "")
        for order in ([met, missed], [missed, met]):
            parsed = {"failures": {}, "rows": order}
            self.assertEqual(bench_status("pm", parsed, rows), "missed")

    def test_record_lists_every_pair(self):
        parsed = parse_sim(sim_text(), "ff_hot_lv", BENCHES)
        corner = {"name": "ff_hot_lv", "process": "ff", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low"}
        pairs = [("csa", "pm"), ("bias", "startup"), ("tdac", "dac"), ("channel", "func")]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "crossings.txt"
            problems = write_crossings(path, "benches/crossings.toml", [corner], pairs,
                                       {"ff_hot_lv": ("signoff sim x", parsed)}, self.rows)
            text = path.read_text()
        self.assertEqual(problems, 2)
        self.assertTrue(text.startswith("# written by make crossings"))
        self.assertIn("command: signoff sim x", text)
        self.assertIn("func: FAILED:", text)
        self.assertRegex(text, r"\nbias +startup +missed\n")
        self.assertRegex(text, r"\ntdac +dac +no row\n")


class ThresholdRecord(unittest.TestCase):
    def entries(self):
        return read_entries(CASES / "thr_temps.jsonl")

    def test_code_margin(self):
        self.assertEqual([code_ok(code) for code in (0, 1, 2, 15, 29, 30, 31)],
                         [False, False, True, True, True, False, False])

    def test_rows_mark_misses_and_failures(self):
        rows = record_rows(self.entries(), ["tt", "ss_cold"], TEMPS, 3, 0.5, {"ss_cold": "3 of 3 runs failed"})
        measured = [row for row in rows if not row[10].startswith("FAILED")]
        failed = [row for row in rows if row[10].startswith("FAILED")]
        self.assertEqual(len(measured), 5)
        # 0.6523 fC at -40 C misses, and the code of 30 is too near the end
        self.assertEqual([row[10] for row in measured if row[1] == "10002"], ["MISSED", "met"])
        self.assertEqual({row[5] for row in measured if row[1] == "10002"}, {"0"})
        self.assertEqual(len(failed), 5)
        self.assertIn("12.0 does not fire", failed[0][10])
        self.assertIn("done 0", failed[1][10])
        self.assertTrue(all("3 of 3 runs failed" in row[10] for row in failed[2:]))

    def test_summary_in_both_orders(self):
        entries = self.entries()
        for order in (entries, entries[::-1]):
            rows = record_rows(order, ["tt"], TEMPS, 3, 0.5)
            summary = {row[1]: row for row in summary_rows(rows, ["tt"], TEMPS, 0.3)}
            cold = summary["-40"]
            self.assertEqual(cold[2:7], ["2", "2", "17", "30", "1"])
            self.assertEqual(cold[9], f"{(4.1914 + 4.6523) / 2:.4f}")
            self.assertEqual(cold[10], f"{math.sqrt(2) * (4.6523 - 4.1914) / 2:.4f}")
            self.assertEqual(cold[11:], ["0.6523", "1", "1"])
            self.assertEqual(summary["125"][2], "1")
            self.assertEqual(summary["125"][8], "-")

    def test_record_round_trip(self):
        rows = record_rows(self.entries(), ["tt"], TEMPS, 3, 0.5)
        summary = summary_rows(rows, ["tt"], TEMPS, 0.3)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "mc.txt"
            counts = write_thr(path, 4.0, ["# written by make mc (test) at commit abc"], rows, summary, 0.5, 0.3)
            read = read_record(path)
        self.assertEqual(counts, (1, 1, 2))
        self.assertEqual(len(read), len(rows))
        self.assertEqual(read[0]["q_fc"], 4.1914)
        self.assertEqual(read[0]["temp"], -40.0)
        self.assertTrue(read[-1]["status"].startswith("FAILED"))

    def test_missing_run_counts(self):
        rows = record_rows(self.entries()[:1], ["tt"], TEMPS, 2, 0.5)
        self.assertEqual(rows[-1][1], "?")
        self.assertTrue(rows[-1][10].startswith("FAILED no record line"))

    def test_garbled_entries_refused(self):
        good = json.loads((CASES / "thr_temps.jsonl").read_text().splitlines()[0])
        bad = [json.dumps({key: value for key, value in good.items() if key != "code"}),
               json.dumps(dict(good, temps={"27": {"q_fc": 4.0}})),
               json.dumps(dict(good, temps={"27": dict(good["temps"]["27"], q_fc=float("nan"))})),
               "[1, 2]", "code = 17"]
        for line in bad:
            with tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "bad.jsonl"
                path.write_text(line + "\n")
                with self.assertRaises(MeasureError, msg=line):
                    read_entries(path)

    def test_repeated_sample_refused(self):
        entries = self.entries()
        with self.assertRaises(MeasureError):
            record_rows(entries + entries[:1], ["tt"], TEMPS, 3, 0.5)

    def test_garbled_record_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "mc.txt"
            header = "corner seed temp vdd code code_ok q_untrimmed_fc q_fc err_fc lsb_fc status\n"
            for body in ("", "tt 10001 27 1.8 17 1 3.69 4.08 0.08 0.19\n", "tt 10001 27 1.8 17 1 3.69 x 0.08 0.19 met\n",
                         "tt 10001 27 1.8 17 1 3.69 4.08 0.08 0.19 fine\n"):
                path.write_text(header + body)
                with self.assertRaises(MeasureError, msg=body):
                    read_record(path)
            with self.assertRaises(MeasureError):
                read_record(Path(folder) / "none.txt")


class Histogram(unittest.TestCase):
    def test_counts(self):
        edges, (counts,) = bins([[3.62, 3.61, 3.74, 3.70, 3.98]], 0.05)
        self.assertTrue(np.allclose(edges, [3.60, 3.65, 3.70, 3.75, 3.80, 3.85, 3.90, 3.95, 4.00]))
        # 3.70 lies on an edge and counts in the bin above it
        self.assertEqual(list(counts), [2, 0, 2, 0, 0, 0, 0, 1])

    def test_width_matters(self):
        _, (narrow,) = bins([[3.62, 3.68]], 0.05)
        _, (wide,) = bins([[3.62, 3.68]], 0.1)
        self.assertEqual(list(narrow), [1, 1])
        self.assertEqual(list(wide), [2])

    def test_groups_share_edges(self):
        edges, (low, high) = bins([[1.0], [2.01]], 0.5)
        self.assertTrue(np.allclose(edges, [1.0, 1.5, 2.0, 2.5]))
        self.assertEqual((list(low), list(high)), ([1, 0, 0], [0, 0, 1]))

    def test_bad_input_refused(self):
        for groups, width in (([[]], 0.05), ([[1.0, math.nan]], 0.05), ([[1.0]], 0.0)):
            with self.assertRaises(MeasureError):
                bins(groups, width)

    def test_plot_from_record(self):
        rows = record_rows(read_entries(CASES / "thr_temps.jsonl"), ["tt"], TEMPS, 3, 0.5)
        with tempfile.TemporaryDirectory() as folder:
            record, image = Path(folder) / "mc.txt", Path(folder) / "mc.png"
            write_thr(record, 4.0, ["# written by make mc (test) at commit abc"], rows,
                      summary_rows(rows, ["tt"], TEMPS, 0.3), 0.5, 0.3)
            plot(record, image, 4.0)
            self.assertEqual(image.read_bytes()[:8], b"\x89PNG\r\n\x1a\n")


class Sweep(unittest.TestCase):
    def test_temperatures(self):
        self.assertEqual(parse_temps("-40,27,125"), [-40.0, 27.0, 125.0])
        self.assertEqual([temperature_tag(temp) for temp in (-40.0, 27.0, 125.0)], ["m40", "27", "125"])
        for text in ("", "-40,,125", "cold", "27,27", "300"):
            with self.assertRaises(SystemExit, msg=text):
                parse_temps(text)

    def test_record_lines_append(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "record.jsonl"
            append_record(path, {"seed": "10001"})
            append_record(path, {"seed": "10002"})
            self.assertEqual([json.loads(line)["seed"] for line in path.read_text().splitlines()], ["10001", "10002"])


if __name__ == "__main__":
    unittest.main()


class StoppedRecord(unittest.TestCase):
    def rows(self, samples):
        entries = read_entries(CASES / "thr_temps.jsonl")[:1]
        return record_rows(entries, ["tt"], TEMPS, samples, 0.5, not_run="stopped")

    def written(self, folder, samples):
        rows = self.rows(samples)
        path = Path(folder) / "mc.txt"
        counts = write_thr(path, 4.0, ["# written by make mc (test) at commit abc"], rows,
                           summary_rows(rows, ["tt"], TEMPS, 0.3), 0.5, 0.3)
        return path, counts

    def test_missing_runs_are_not_run_not_failed(self):
        rows = self.rows(3)
        self.assertEqual([row[10] for row in rows[-2:]], ["NOT RUN stopped", "NOT RUN stopped"])
        self.assertFalse(any(row[10].startswith("FAILED") for row in rows))

    def test_round_trip_counts_not_run_apart(self):
        with tempfile.TemporaryDirectory() as folder:
            path, counts = self.written(folder, 3)
            text = path.read_text()
            read = read_record(path)
        self.assertEqual(counts[2], 0)
        self.assertIn("0 samples failed, 2 samples not run", text)
        self.assertEqual(sum(row["status"].startswith("NOT RUN") for row in read), 2)

    def test_garbled_status_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            path, _ = self.written(folder, 2)
            path.write_text(path.read_text().replace("NOT RUN stopped", "NOTRUN stopped"))
            with self.assertRaises(MeasureError):
                read_record(path)
