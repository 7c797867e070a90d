import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "dac.py"

GOOD = """const.celsius = -4.000000000e+01
op1.step = 6.90e-02
op1.bandgap = 7.15e-01
const.celsius = 2.7000000000e+01
op2.step = 6.80e-02
op2.bandgap = 7.13e-01
const.celsius = 1.2500000000e+02
op3.step = 6.7660e-02
op3.bandgap = 7.08e-01
"""


def run(text):
    folder = tempfile.mkdtemp()
    if text is not None:
        Path(folder, "dac.txt").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": folder})


class Drift(unittest.TestCase):
    def test_worst_end_of_range(self):
        # -40 C is 1.47% high, 125 C 0.5% low: the cold end must be picked
        result = run(GOOD)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("step_drift_pct = 1.47", result.stdout)
        self.assertIn("step_27_mv = 68", result.stdout)

    def test_swapped_ends(self):
        swapped = GOOD.replace("6.90e-02", "X").replace("6.7660e-02", "6.90e-02").replace("X", "6.7660e-02")
        self.assertIn("step_drift_pct = 1.47", run(swapped).stdout)

    def test_missing_or_garbled(self):
        self.assertNotEqual(run(None).returncode, 0)
        self.assertNotEqual(run(GOOD.replace("op2.step = 6.80e-02", "op2.step = lots")).returncode, 0)
        self.assertNotEqual(run(GOOD.replace("const.celsius = 1.2500000000e+02\n", "")).returncode, 0)
        self.assertNotEqual(run(GOOD.replace("7.13e-01", "1.0e-01")).returncode, 0)


if __name__ == "__main__":
    unittest.main()
