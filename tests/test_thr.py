import io
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from measure import MeasureError, pin_state  # noqa: E402
from thr import largest_difference, node_voltages  # noqa: E402


def levels(*bits):
    return [np.array([0.0, 1.8 * bit]) for bit in bits]


class Pins(unittest.TestCase):
    def test_code_is_read_least_significant_first(self):
        # done, rnd, then c0 to c4: 0b00110 and 0b01100 must not read alike
        self.assertEqual(pin_state(levels(1, 1, 0, 1, 1, 0, 0), 1.8), (6, 1, 1))
        self.assertEqual(pin_state(levels(0, 0, 0, 0, 1, 1, 0), 1.8), (12, 0, 0))

    def test_missing_bit_refused(self):
        with self.assertRaises(MeasureError):
            pin_state(levels(1, 1, 0, 1, 1, 0), 1.8)

    def test_last_sample_counts(self):
        columns = [np.array([1.8, 0.0])] * 7
        self.assertEqual(pin_state(columns, 1.8), (0, 0, 0))


class Target(unittest.TestCase):
    def run_check(self, text):
        import subprocess
        script = Path(__file__).resolve().parents[1] / "scripts" / "thr.py"
        return subprocess.run([sys.executable, str(script), "--check-target", text], capture_output=True, text=True)

    def test_number_in_range_accepted(self):
        self.assertEqual(self.run_check("4").returncode, 0)
        self.assertEqual(self.run_check("0.5").returncode, 0)

    def test_refused_with_a_message(self):
        for text in ("four", "", "nan", "12", "-4", "0.2"):
            result = self.run_check(text)
            self.assertNotEqual(result.returncode, 0, text)
            self.assertIn("thr:", result.stderr)


if __name__ == "__main__":
    unittest.main()


class OperatingPoint(unittest.TestCase):
    PRINTED = "\n".join([
        "ngspice 10007 -> print all",
        "vdd = 1.800000e+00",
        "xchannel.xbias.pb = 9.534820e-01",
        "xchannel.sh_out = 4.040000e-01",
        "vsupply#branch = -3.30000e-04",
        "end-of-command-3",
    ])

    def test_nodes_read_and_branches_left_out(self):
        volts = node_voltages(self.PRINTED)
        self.assertEqual(volts, {"vdd": 1.8, "xchannel.xbias.pb": 0.953482, "xchannel.sh_out": 0.404})

    def test_garbled_value_refused(self):
        with self.assertRaises(MeasureError):
            node_voltages("xchannel.sh_out = 4.04e-0x1")

    def test_no_node_refused(self):
        with self.assertRaises(MeasureError):
            node_voltages("ngspice 10007 -> print all\nend-of-command-3")

    def test_largest_difference_in_both_orders(self):
        first = {"a": 0.5, "b": 1.2, "c": 0.3}
        second = {"a": 0.5004, "b": 1.2, "c": 0.297}
        for one, other in ((first, second), (second, first)):
            difference, node = largest_difference(one, other)
            self.assertEqual(node, "c")
            self.assertAlmostEqual(difference, 0.003, places=9)

    def test_different_nodes_refused(self):
        with self.assertRaises(MeasureError):
            largest_difference({"a": 0.5, "b": 1.0}, {"a": 0.5, "c": 1.0})


class SharedSearch(unittest.TestCase):
    class Channel:
        def __init__(self, result):
            self.result, self.calls = result, 0

        def search(self, target):
            self.calls += 1
            return self.result

    def run_in(self, folder, channel, seed):
        import os
        from unittest import mock
        from thr import shared_search
        run = Path(folder) / f"tt_temp_-40_sample_{seed}"
        run.mkdir(exist_ok=True)
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(run), "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": seed}):
            return shared_search(channel, 4.0)

    def test_second_run_reads_the_first(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            first, second = self.Channel((14, 1, True)), self.Channel((3, 0, False))
            self.assertEqual(self.run_in(folder, first, "3"), (14, 1, True, False))
            self.assertEqual(self.run_in(folder, second, "3"), (14, 1, True, True))
            self.assertEqual((first.calls, second.calls), (1, 0))
            # another sample searches for itself
            self.assertEqual(self.run_in(folder, second, "4"), (3, 0, False, False))

    def test_garbled_result_refused(self):
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "search-tt-3-4.json").write_text("[14, 1")
            with self.assertRaises(MeasureError):
                self.run_in(folder, self.Channel((14, 1, True)), "3")


class ShuntedGuess(unittest.TestCase):
    """The operating point from the start of a shunted one, where the plain operating point fails."""

    class Spice:
        def __init__(self, answers):
            self.answers, self.sent, self.restarts = list(answers), [], []
            self.log = io.StringIO()

        def send(self, *commands):
            self.sent.append(commands)
            if commands[0] == "op":
                return self.answers.pop(0)
            return ""

        def restart(self, lines):
            self.restarts.append(lines)

    ABORTED = "doAnalyses: Too many iterations without convergence\nop simulation(s) aborted\n"

    def prepared(self, answers):
        from thr import Channel
        spice = self.Spice(answers)
        channel = Channel(spice, Path("."))
        channel.prepare(15, -40.0, 1.98, 1e-8)
        return spice, channel

    def test_shunted_start_then_plain_point(self):
        spice, channel = self.prepared(["a = 0.52\nb = 1.0\n", "a = 0.5\nb = 1.0\n", "a = 0.5002\nb = 1.0\n"])
        # the shunt is set before the first operating point only, in the process that the restart ends, and
        # neither that point nor the plain one may fall back on the transient start
        self.assertEqual(spice.sent.index(("optran 1 1 1 0 0 0", "option rshunt=1e+12")) + 1,
                         spice.sent.index(("op", "print all")))
        self.assertEqual(spice.sent.count(("optran 1 1 1 0 0 0",)), 2)
        # the runs themselves keep ngspice's own fallback
        self.assertEqual(spice.sent[-1], ("optran 1 1 1 100n 10u 0",))
        # the shunted point only starts the plain one, whose own values start the runs
        self.assertIn(".nodeset v(a)=0.52", spice.restarts[0])
        self.assertIn(".nodeset v(a)=0.5", spice.restarts[1])
        self.assertEqual(len(spice.restarts), 2)
        self.assertEqual(channel.notes, [])

    def test_failed_shunted_point_leaves_the_plain_one(self):
        spice, channel = self.prepared([self.ABORTED, "a = 0.5\nb = 1.0\n", "a = 0.5001\nb = 1.0\n"])
        self.assertEqual(spice.restarts[0], [])
        self.assertIn(".nodeset v(a)=0.5", spice.restarts[1])
        self.assertEqual(channel.notes, [])

    def test_transient_start_only_after_every_other_start_fails(self):
        spice, channel = self.prepared([self.ABORTED, self.ABORTED, self.ABORTED, "a = 0.5\nb = 1.0\n",
                                        "a = 0.5\nb = 1.0\n"])
        ops = [number for number, commands in enumerate(spice.sent) if commands == ("op", "print all")]
        self.assertEqual(spice.sent.index(("optran 1 1 1 100n 10u 0",)) + 1, ops[3])
        self.assertIn(".nodeset v(a)=0.5", spice.restarts[2])
        self.assertEqual(channel.notes, [])
        self.assertIn("needs the transient's start", spice.log.getvalue())

    def test_temperature_stepped_from_the_trim(self):
        spice, channel = self.prepared([self.ABORTED, self.ABORTED, "a = 0.6\nb = 1.0\n", "a = 0.55\nb = 1.0\n",
                                        "a = 0.52\nb = 1.0\n", "a = 0.5\nb = 1.0\n", "a = 0.5001\nb = 1.0\n"])
        temps = [float(command.split("=")[1]) for commands in spice.sent for command in commands
                 if command.startswith("option temp=")]
        # shunted, plain, three steps from 27 C after it, and the check
        self.assertEqual([round(temp, 2) for temp in temps], [-40.0, -40.0, 27.0, 4.67, -17.67, -40.0, -40.0])
        self.assertIn(".nodeset v(a)=0.6", spice.restarts[2])
        self.assertIn(".nodeset v(a)=0.5", spice.restarts[-1])
        self.assertNotIn(("optran 1 1 1 100n 10u 0",), spice.sent[:-1])
        self.assertEqual(channel.notes, [])

    def test_no_steps_at_the_trim_temperature(self):
        from thr import Channel
        spice = self.Spice([self.ABORTED, self.ABORTED, "a = 0.5\nb = 1.0\n", "a = 0.5\nb = 1.0\n"])
        Channel(spice, Path(".")).prepare(15, 27.0, 1.8, 1e-8)
        self.assertIn("transient's start", spice.log.getvalue())
        self.assertNotIn("stepping", spice.log.getvalue())

    def test_point_solved_from_the_transient_state_is_checked(self):
        spice, channel = self.prepared([self.ABORTED, self.ABORTED, self.ABORTED, "a = 0.1\nb = 1.0\n",
                                        "a = 0.5\nb = 1.0\n", "a = 0.5001\nb = 1.0\n"])
        self.assertIn(".nodeset v(a)=0.1", spice.restarts[2])
        self.assertIn(".nodeset v(a)=0.5", spice.restarts[3])
        self.assertEqual(len(spice.restarts), 4)
        self.assertEqual(channel.notes, [])

    def test_moved_plain_point_is_not_followed(self):
        # two converged points are two DC states, and neither is taken as the guess
        spice, channel = self.prepared(["a = 0.5\nb = 1.0\n", "a = 0.5\nb = 1.0\n", "a = 0.9\nb = 1.0\n"])
        self.assertEqual(spice.restarts[-1], [])
        self.assertIn("moved a by 400 mV", channel.notes[-1])

    def test_transient_state_that_is_no_point_fails(self):
        with self.assertRaises(MeasureError):
            self.prepared([self.ABORTED, self.ABORTED, self.ABORTED, "a = 0.5\nb = 1.0\n", self.ABORTED])

    def test_point_with_no_node_counts_as_failed(self):
        spice, channel = self.prepared(["a#branch = 1e-9\n", self.ABORTED, self.ABORTED, "a#branch = 1e-9\n"])
        self.assertEqual(spice.restarts, [[], [], []])
        self.assertIn("without a guess", channel.notes[-1])

    def test_garbled_point_refused(self):
        with self.assertRaises(MeasureError):
            self.prepared(["a = 0.5x\n"])

    def test_moved_point_goes_on_without_a_guess(self):
        spice, channel = self.prepared(["a = 0.52\nb = 1.0\n", "a = 0.5\nb = 1.0\n", "a = 0.503\nb = 1.0\n"])
        self.assertEqual(spice.restarts[-1], [])
        self.assertIn("moved a by 3 mV", channel.notes[-1])
