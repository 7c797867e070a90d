"""Trim search at 27 C and 1.8 V, then charge bisection of the threshold at the run's conditions.

Both run in one ngspice process, so the mismatch sample stays the same throughout."""

import argparse
import fcntl
import json
import math
import os
import re
import subprocess
import sys
from time import monotonic
from pathlib import Path

from measure import BracketError, MeasureError, bisect_threshold, pin_state, read_wrdata, rising_edges

ROOT = Path(__file__).resolve().parents[1]
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
SEARCH_US = 112
PROBE_US = 6
MATCH_FC = 0.01
PULSE_US = 1.5
SETTLED_US = 1.0
RUN_US = 4.5
RESOLUTION_FC = 0.008

# the dac spans codes 0 to 31 plus the half step, about 0.27 fC each
TARGET_RANGE_FC = (0.5, 8.0)


class Spice:
    """One interactive ngspice process fed through a pipe."""

    def __init__(self, deck, folder, log):
        self.deck, self.folder, self.log_path = Path(deck), Path(folder), Path(log)
        self.count = 0
        self.start(self.deck, "w")

    def start(self, deck, mode):
        # line-buffered, so that a run cut by its time-out leaves its log up to the last line
        self.log = open(self.log_path, mode, buffering=1)
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send("set num_threads=1")

    def restart(self, lines):
        """Start ngspice again on the deck with these lines added before its .end, in the same log.

        A reset does not read the deck's files again, so new lines need a new process."""
        text = self.deck.read_text()
        end = re.search(r"^\.end\s*$", text, re.M | re.I)
        if end is None:
            raise MeasureError(f"the deck {self.deck} has no .end line")
        deck = self.deck.with_name(self.deck.stem + "_guess.sp")
        deck.write_text(text[:end.start()] + "\n".join(lines) + "\n" + text[end.start():])
        self.close()
        self.start(deck, "a")

    def send(self, *commands):
        self.count += 1
        marker = f"end-of-command-{self.count}"
        for command in (*commands, f"echo {marker}"):
            self.log.write(f"> {command}\n")
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise MeasureError(f"ngspice stopped during: {'; '.join(commands)}")
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        text = "".join(lines)
        if re.search(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small", text, re.I | re.M):
            raise MeasureError(f"ngspice failed during: {'; '.join(commands)}")
        return text

    def close(self):
        # ngspice may already have died, which is reported by the caller
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
        finally:
            self.log.close()


def node_voltages(text, allow_none=False):
    """Node voltages from ngspice's `print all` after `op`, by name; branch currents are left out.

    Every line of the form `name = value` must read as a number, and at least one node must be found
    unless allow_none, which then gives an empty dict."""
    volts = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\S+)\s+=\s+(\S+)\s*", line)
        if match is None or line.lstrip().startswith(("ngspice", ">")):
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"the operating point line {line.strip()!r} does not end in a number") from None
        if "#" not in name:
            volts[name] = number
    if not volts and not allow_none:
        raise MeasureError("print all gave no node voltage")
    return volts


def largest_difference(first, second):
    """Largest difference in volts between two operating points, and its node; both must name the same nodes."""
    if set(first) != set(second):
        missing = sorted(set(first) ^ set(second))
        raise MeasureError(f"the operating points name different nodes, such as {missing[0]}")
    return max((abs(first[name] - second[name]), name) for name in first)


def nodesets(volts):
    """.nodeset lines that start a restarted process from these node voltages."""
    return [f".nodeset v({name})={value:.9g}" for name, value in volts.items()]


class Channel:
    # a restarted process must find the same operating point, which it does only with the same sample
    SAME_POINT_V = 1e-3
    # shunt on every node for the start of the operating point only
    GUESS_SHUNT_OHM = 1e12
    # ngspice's last resort for an operating point is a 10 us transient from zero, which took over 20
    # minutes on a sample at -40 C whose plain point converges in 13 s; a step of 0 turns it off, and
    # the default, restored last, turns it on
    NO_TRANSIENT_START = "optran 1 1 1 0 0 0"
    TRANSIENT_START = "optran 1 1 1 100n 10u 0"
    # samples whose point at -40 C fails converge from 27 C in steps of this size, about a second a step
    TEMP_STEP_C = 25.0

    def __init__(self, spice, folder):
        self.spice = spice
        self.folder = folder
        self.runs = 0
        self.prepared = None
        self.notes = []

    def search(self, target_fc, probe_fc=None):
        """Run the trim logic's search and return the code, rnd and done at its end.

        With probe_fc, one detector pulse of that charge follows the search, with the code
        still held in the register, and whether it raised hit is returned as well."""
        length = SEARCH_US + (PROBE_US if probe_fc is not None else 0)
        self.spice.send("alterparam force=0", f"alterparam qtest={target_fc}", f"alterparam clock_cycles={10 * length}",
                        f"alterparam qpulse={probe_fc or 0:.6f}", f"alterparam pulse_at={SEARCH_US}e-6",
                        "alterparam ileak=10n", f"alterparam vdd={TRIM_VDD}", "reset", f"option temp={TRIM_TEMP}")
        self.spice.send(f"tran 5n {length}u 0 20n",
                        "wrdata search.dat v(hit) v(done) v(rnd) v(c0) v(c1) v(c2) v(c3) v(c4)")
        time, (hit, *columns) = read_wrdata(self.folder / "search.dat", 8)
        state = pin_state(columns, TRIM_VDD)
        if probe_fc is None:
            return state
        after = [edge for edge in rising_edges(time, hit, 0.5 * TRIM_VDD) if edge > SEARCH_US * 1e-6]
        return state, bool(after)

    def forced(self, charge_fc, code, temp, vdd, leakage):
        """Set up one detector pulse of charge_fc with the code forced through the pins."""
        self.spice.send("alterparam force=1", f"alterparam forced_code={code}", "alterparam clock_cycles=0",
                        f"alterparam pulse_at={PULSE_US}e-6",
                        "alterparam qtest=0", f"alterparam qpulse={charge_fc:.6f}", f"alterparam ileak={leakage:.4g}",
                        f"alterparam vdd={vdd}", "reset",
                        f"option temp={temp}")

    def prepare(self, code, temp, vdd, leakage):
        """Restart ngspice with the operating point at these conditions as its .nodeset.

        Without a guess each operating point of the channel needs gmin stepping, near ten times the time of
        the transient after it; with it, the runs of a bisection converge in a few Newton steps."""
        key = (temp, vdd, leakage)
        if self.prepared == key:
            return
        self.prepared = key
        # at ff and -40 C the two nested integrator loops sit on nodes whose only other conductance is the
        # leakage of long off devices; a 1 TOhm shunt on every node lets most samples converge in seconds,
        # and the point is then solved again without the shunt from that start
        self.forced(0.0, code, temp, vdd, leakage)
        self.spice.send(self.NO_TRANSIENT_START, f"option rshunt={self.GUESS_SHUNT_OHM:g}")
        shunted = self.operating_point()
        printed = self.solved_from(shunted, code, temp, vdd, leakage)
        if printed is None:
            printed = self.stepped_from_trim(code, temp, vdd, leakage)
        transient = printed is None
        if transient:
            # the transient start is the last resort, and is bounded only by the bench's time-out
            self.spice.log.write("thr: the operating point needs the transient's start\n")
            self.spice.send(self.TRANSIENT_START)
            printed = self.operating_point()
        if printed is None:
            self.log_note("no operating point; the runs go on without a guess")
            self.spice.restart([])
            return
        first, second = printed, self.solved_from(printed, code, temp, vdd, leakage)
        if second is not None and transient and largest_difference(first, second)[0] > self.SAME_POINT_V:
            # the transient start ends 10 us into a power-up, which can leave the hold latched with the shaper
            # on its rail; the point solved from that state is a DC point, and is checked in its turn
            self.spice.log.write("thr: the transient start's state is no DC point; checking the one solved from it\n")
            first, second = second, self.solved_from(second, code, temp, vdd, leakage)
        if second is None:
            raise MeasureError(f"no operating point at {temp:g} C converges again from its own guess")
        self.spice.send(self.TRANSIENT_START)
        difference, node = largest_difference(first, second)
        if difference > self.SAME_POINT_V:
            # the guess led to another state of the hold logic or a loop (the DC solver finds more than one
            # near the timers' nA currents); the runs then go on from the deck alone, as slowly as before
            self.log_note(f"the guessed operating point moved {node} by {difference * 1e3:.3g} mV; "
                          "the runs go on without a guess")
            self.spice.restart([])

    def stepped_from_trim(self, code, temp, vdd, leakage):
        """The operating point reached from the one at 27 C in steps of at most TEMP_STEP_C, or None."""
        steps = math.ceil(abs(temp - TRIM_TEMP) / self.TEMP_STEP_C)
        if steps == 0:
            return None
        self.spice.log.write(f"thr: stepping the temperature from {TRIM_TEMP:g} C in {steps} steps\n")
        point = None
        for step in range(steps + 1):
            point = self.solved_from(point, code, TRIM_TEMP + (temp - TRIM_TEMP) * step / steps, vdd, leakage)
            if point is None:
                return None
        return point

    def solved_from(self, guess, code, temp, vdd, leakage):
        """The operating point without the transient start in a new process started from guess, or None.

        With no guess the new process starts from the deck alone."""
        self.spice.restart(nodesets(guess) if guess is not None else [])
        self.forced(0.0, code, temp, vdd, leakage)
        self.spice.send(self.NO_TRANSIENT_START)
        return self.operating_point()

    def operating_point(self):
        """Node voltages of an operating point, or None when it did not converge or printed no node."""
        started = monotonic()
        try:
            printed = self.spice.send("op", "print all")
        except MeasureError:
            printed = None
        self.spice.log.write(f"thr: operating point in {monotonic() - started:.0f} s\n")
        if printed is None or re.search(r"simulation\(s\) aborted", printed):
            return None
        return node_voltages(printed, allow_none=True) or None

    def log_note(self, text):
        self.spice.log.write(f"thr: {text}\n")
        self.notes.append(text)

    def fires(self, charge_fc, code, temp, vdd, leakage=10e-9):
        """Whether one detector pulse of charge_fc raises hit with the code forced through the pins."""
        self.prepare(code, temp, vdd, leakage)
        self.runs += 1
        self.forced(charge_fc, code, temp, vdd, leakage)
        self.spice.send(f"tran 5n {RUN_US}u 0 20n", "wrdata pulse.dat v(hit) v(done) v(rnd) v(c0) v(c1) v(c2) v(c3) v(c4)")
        time, (hit, *columns) = read_wrdata(self.folder / "pulse.dat", 8)
        pins = pin_state(columns, vdd)
        if pins[:2] != (code, 1):
            raise MeasureError(f"forced code {code} reached the dac as code {pins[0]} with rnd {pins[1]}")
        edges = rising_edges(time, hit, 0.5 * vdd)
        before = (time > SETTLED_US * 1e-6) & (time < PULSE_US * 1e-6)
        if any(SETTLED_US * 1e-6 < edge < PULSE_US * 1e-6 for edge in edges) or hit[before].max() > 0.5 * vdd:
            raise MeasureError(f"hit is high before the pulse with code {code}")
        edges = [edge for edge in edges if edge > PULSE_US * 1e-6]
        return bool(edges)

    def threshold(self, code, temp, vdd, low=0.0, high=12.0, leakage=10e-9):
        """Threshold in fC by bisection, in the bracket given or, when it misses, from 0 to 12 fC."""
        def fires(charge):
            return self.fires(charge, code, temp, vdd, leakage)

        try:
            return bisect_threshold(fires, low, high, RESOLUTION_FC)
        except BracketError:
            return bisect_threshold(fires, 0.0, 12.0, RESOLUTION_FC)

    def thresholds(self, code, target, temp, vdd):
        """Threshold at the searched code and at the reset code 15, and the step size, in fC."""
        # trimmed threshold, then the reset code; their distance gives the step size
        trimmed = self.threshold(code, temp, vdd, max(target - 2.0, 0.0), target + 2.0)
        other = 15 if code != 15 else 23
        guess = trimmed + (other - code) * 0.27
        span = 0.4 + 0.1 * abs(other - code)
        step = self.threshold(other, temp, vdd, max(guess - span, 0.0), guess + span)
        lsb = (step - trimmed) / (other - code)
        untrimmed = step if other == 15 else trimmed
        return trimmed, untrimmed, lsb


def shared_search(channel, target):
    """The trim search of this sample, shared by the runs of its other temperatures.

    The search runs at 27 C and 1.8 V whatever the run's conditions, so the runs of one sample at one
    corner find the same code; the first run searches and the others read its result, waiting on a lock
    while it runs. Returns the search's code, rnd and done, and whether they were read."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    key = f"{os.environ.get('SIGNOFF_CORNER') or 'corner'}-{os.environ.get('SIGNOFF_SEED') or 'typical'}-{target:g}"
    cache = folder.parent / f"search-{key}.json"
    with open(folder.parent / f"search-{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if cache.is_file():
            try:
                code, rnd, done = json.loads(cache.read_text())
                return int(code), int(rnd), bool(done), True
            except (ValueError, TypeError) as error:
                raise MeasureError(f"the shared search result {cache} cannot be read: {error}") from None
        code, rnd, done = channel.search(target)
        cache.write_text(json.dumps([code, rnd, bool(done)]))
        return code, rnd, done, False


def write_deck(folder, header, netlist, extra=(), name="thr.sp"):
    """The channel bench with $ROOT filled in, plus the bisection's own detector pulse and any extra lines."""
    channel = (ROOT / "spice" / "channel.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "channel.spice").write_text(channel)
    bench = (ROOT / "benches" / "channel_tb.spice").read_text().replace("$ROOT", str(ROOT))
    bench = bench.replace(".include ../spice/channel.spice", f'.include "{folder / "channel.spice"}"')
    if f'{folder / "channel.spice"}' not in bench:
        raise MeasureError("the channel bench no longer includes ../spice/channel.spice")
    (folder / "channel_tb.spice").write_text(bench)
    start = PULSE_US * 1e-6
    deck = folder / name
    deck.write_text("\n".join([
        "threshold search and charge bisection",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{folder / "channel_tb.spice"}"',
        f".param qpulse=0 pulse_at={start:.6g}",
        "vqdet qdet 0 pwl(0 0 {pulse_at} 0 {pulse_at+2n} {qpulse*1e-7} {pulse_at+10n} {qpulse*1e-7} {pulse_at+12n} 0)",
        *extra, ".end", ""]))
    return deck


def channel_include(folder, header, netlist):
    """The replacement of a bench's `.include channel_tb.spice` by the kit's header, the netlist and the
    channel bench that write_deck left in folder."""
    return (".include channel_tb.spice",
            f'.include "{header}"\n.include "{netlist}"\n.include "{Path(folder) / "channel_tb.spice"}"')


def open_run():
    """The run's folder and conditions, and the channel in one ngspice process."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = write_deck(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    spice = Spice(deck, folder, folder / "ngspice.log")
    return folder, temp, vdd, spice, Channel(spice, folder)


def parse_target(text):
    try:
        target = float(text)
    except ValueError:
        raise SystemExit(f"thr: the target {text!r} is not a number of fC") from None
    low, high = TARGET_RANGE_FC
    if not low <= target <= high:
        raise SystemExit(f"thr: the target {target} fC lies outside the dac's range of {low} to {high} fC")
    return target


def parse_temps(text):
    try:
        temps = [float(word) for word in text.split(",")]
    except ValueError:
        raise SystemExit(f"thr: the temperatures {text!r} are not numbers between commas") from None
    if len(set(temps)) != len(temps) or not all(-60 <= temp <= 160 for temp in temps):
        raise SystemExit(f"thr: the temperatures {text!r} repeat or lie outside -60 to 160 C")
    return temps


def temperature_tag(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def append_record(path, entry):
    # runs of one record finish in parallel, so each adds its line in a single write
    line = (json.dumps(entry, sort_keys=True) + "\n").encode()
    descriptor = os.open(path, os.O_WRONLY | os.O_APPEND | os.O_CREAT, 0o644)
    try:
        fcntl.flock(descriptor, fcntl.LOCK_EX)
        os.write(descriptor, line)
    finally:
        os.close(descriptor)


def sweep(target, temps, record):
    """Search once at the trim conditions, then bisect the threshold at every temperature at the run's supply.

    The search is the slow part of a run, so a record over temperatures shares one search a sample."""
    folder, _, vdd, spice, channel = open_run()
    entry = {"corner": os.environ.get("SIGNOFF_CORNER", "-"), "seed": os.environ.get("SIGNOFF_SEED") or "-",
             "vdd": vdd, "target_fc": target, "temps": {}}
    try:
        code, rnd, done = channel.search(target)
        if not done or rnd != 1:
            raise MeasureError(f"the search ended with done {done} and rnd {rnd}")
        entry["code"] = code
        for temp in temps:
            trimmed, untrimmed, lsb = channel.thresholds(code, target, temp, vdd)
            entry["temps"][f"{temp:g}"] = {"q_fc": round(trimmed, 4), "err_fc": round(abs(trimmed - target), 4),
                                           "q_untrimmed_fc": round(untrimmed, 4), "lsb_fc": round(lsb, 4)}
    except MeasureError as error:
        entry["error"] = f"{error} (log in {folder / 'ngspice.log'})"
    spice.close()
    if record:
        append_record(record, entry)
    if "error" in entry:
        sys.exit(f"thr: {entry['error']}")

    print(f"code = {code}")
    print(f"code_margin = {min(code, 31 - code)}")
    for temp in temps:
        tag = temperature_tag(temp)
        for name, value in entry["temps"][f"{temp:g}"].items():
            print(f"{name}_{tag} = {value:.4f}")
    print(f"err_fc_max = {max(figures['err_fc'] for figures in entry['temps'].values()):.4f}")
    print(f"bisection_runs = {channel.runs}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--target", default=os.environ.get("TARGET_FC", "4"))
    parser.add_argument("--check-target", metavar="FC")
    parser.add_argument("--temps", help="one search, then the threshold at each of these temperatures")
    arguments = parser.parse_args()
    if arguments.check_target is not None:
        parse_target(arguments.check_target)
        return
    target = parse_target(arguments.target)
    if arguments.temps is not None:
        sweep(target, parse_temps(arguments.temps), os.environ.get("THR_RECORD"))
        return
    results = os.environ.get("TRIM_RESULTS")

    folder, temp, vdd, spice, channel = open_run()
    try:
        code, rnd, done, shared = shared_search(channel, target)
        if not done or rnd != 1:
            raise MeasureError(f"the search ended with done {done} and rnd {rnd}")

        # the threshold at the reset code and the step size are recorded by make trim; sign-off needs only the
        # trimmed threshold, and each bisection costs near ten transient runs
        if results:
            trimmed, untrimmed, lsb = channel.thresholds(code, target, temp, vdd)
        else:
            trimmed = channel.threshold(code, temp, vdd, max(target - 2.0, 0.0), target + 2.0)
            untrimmed = lsb = None
        # at the trim conditions the searched code, held in the register, must give the forced threshold
        held = None
        if temp == TRIM_TEMP and vdd == TRIM_VDD:
            (_, above), (_, below) = (channel.search(target, trimmed + MATCH_FC), channel.search(target, trimmed - MATCH_FC))
            held = int(above and not below)
    except MeasureError as error:
        spice.close()
        sys.exit(f"thr: {error} (log in {folder / 'ngspice.log'})")
    spice.close()

    error_fc = abs(trimmed - target)
    figures = {
        "err_fc": f"{error_fc:.4f}",
        "q_fc": f"{trimmed:.4f}",
        "code": f"{code}",
        "bisection_runs": f"{channel.runs}",
        "unguessed_points": f"{len(channel.notes)}",
        "search_shared": f"{int(shared)}",
    }
    if untrimmed is not None:
        figures["q_untrimmed_fc"] = f"{untrimmed:.4f}"
        figures["lsb_fc"] = f"{lsb:.4f}"
    if held is not None:
        figures["held_matches_forced"] = f"{held}"
    for name, value in figures.items():
        print(f"{name} = {value}")
    if results:
        fields = [os.environ.get("SIGNOFF_CORNER", "-"), os.environ.get("SIGNOFF_SEED", "-"), f"{temp:g}", f"{vdd:g}",
                  f"{target:g}", figures["code"], figures["q_fc"], figures["err_fc"], figures["q_untrimmed_fc"],
                  figures["lsb_fc"], figures.get("held_matches_forced", "-")]
        with open(results, "a") as record:
            record.write(" ".join(fields) + "\n")


if __name__ == "__main__":
    main()
