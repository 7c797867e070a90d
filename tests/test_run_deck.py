import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from measure import MeasureError, printed_value, run_deck  # noqa: E402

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


if __name__ == "__main__":
    unittest.main()
