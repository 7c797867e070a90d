import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from measure import MeasureError, printed_value, run_bench, run_deck  # noqa: E402

DIVIDER = """v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
.endc
.end"""


class RunDeck(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        (self.folder / "header.spice").write_text("* no kit\n")
        (self.folder / "netlist.spice").write_text("* no cells\n")

    def run_body(self, body):
        run_deck(self.folder / "run", "divider", body, self.folder / "header.spice", self.folder / "netlist.spice",
                 timeout=60)

    def test_known_divider(self):
        self.run_body(DIVIDER)
        value = printed_value((self.folder / "run" / "run.log").read_text(), "v(b)")
        self.assertAlmostEqual(value, 0.75, places=6)
        deck = (self.folder / "run" / "deck.sp").read_text().splitlines()
        self.assertEqual(deck[0], "divider")
        self.assertIn("header.spice", deck[1])
        self.assertIn("netlist.spice", deck[2])

    def test_unknown_subcircuit_fails(self):
        with self.assertRaises(MeasureError):
            self.run_body("x1 a 0 nowhere\n" + DIVIDER)
        self.assertTrue((self.folder / "run" / "run.log").read_text())


class RunBench(unittest.TestCase):
    """A bench copied with its texts replaced: the divider with r2 of 3k in place of 1k reads 0.75 V."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.bench = self.folder / "divider.sp"
        self.bench.write_text("divider\n" + DIVIDER.replace("r2 b 0 3k", "r2 b 0 {rbottom}").replace(
            ".control", ".param rbottom=1k\n.control"))
        (self.folder / "run").mkdir()

    def test_replaced_text_reaches_the_run(self):
        run_bench(self.folder / "run", self.bench, [("rbottom=1k", "rbottom=3k")], timeout=60)
        value = printed_value((self.folder / "run" / "divider.log").read_text(), "v(b)")
        self.assertAlmostEqual(value, 0.75, places=6)
        self.assertIn("rbottom=1k", self.bench.read_text())

    def test_text_not_in_the_bench_fails(self):
        with self.assertRaises(MeasureError):
            run_bench(self.folder / "run", self.bench, [("rbottom=2k", "rbottom=3k")], timeout=60)
        self.assertFalse((self.folder / "run" / "divider.log").exists())

    def test_failed_run_fails(self):
        self.bench.write_text("broken\nx1 a 0 nowhere\n" + DIVIDER)
        with self.assertRaises(MeasureError):
            run_bench(self.folder / "run", self.bench, [], timeout=60)


if __name__ == "__main__":
    unittest.main()
