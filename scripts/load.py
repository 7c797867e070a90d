"""Pulse trains from the periodic steady state of the baseline loops.

The state of the slow loops is the voltage of the two integrators. A shot starts the channel from
given integrator voltages (.ic) and runs SHOT_PERIODS periods of the train; the fixed point of the
shot map is found by Newton steps on a jacobian measured once by perturbation."""

import math
import re
import subprocess

import numpy as np

from measure import MeasureError, find_pulses, read_wrdata, rising_edges
from thr import write_deck

STATES = ("xchannel.servo", "xchannel.xlcc.gate")
PERIOD_US = 10.0
TRAIN_AT_US = 0.02
SHOT_PERIODS = 3
STEP_V = 2e-4
HELD = 1e-3
HELD_DUTY = 0.999
TOLERANCE_FC = 0.005
MAX_STEPS = 6
PROBE_MARGIN_FC = 0.5
QUIET_US = 15.0
ACCURACY = "option reltol=1e-5 abstol=1e-15 vntol=1e-9"


# shot map arithmetic

def held_loops(duty_share, count=2):
    """Loops held through the whole shot: both loops share the hold, so both are held when it never falls.

    The leakage loop acts through the servo and removes near 2e-4 of its error a period, so its own
    integrator's contraction cannot tell a slow loop from a held one."""
    if not 0.0 <= duty_share <= 1.0:
        raise MeasureError(f"a hold duty of {duty_share:.6g} lies outside 0 to 1")
    return [duty_share >= HELD_DUTY] * count


def newton_step(start, end, jacobian, held):
    """Correction from start towards the fixed point of the shot map, with held loops left where they are.

    start and end are the integrator voltages before and after one shot."""
    start, end, jacobian = np.asarray(start, float), np.asarray(end, float), np.asarray(jacobian, float)
    if start.shape != end.shape or jacobian.shape != (len(start), len(start)) or len(held) != len(start):
        raise MeasureError("the shot states and the jacobian do not match")
    free = [index for index, loop_held in enumerate(held) if not loop_held]
    step = np.zeros(len(start))
    if free:
        system = np.eye(len(free)) - jacobian[np.ix_(free, free)]
        if abs(np.linalg.det(system)) < 1e-12:
            raise MeasureError("the shot map has no isolated fixed point")
        step[free] = np.linalg.solve(system, (end - start)[free])
    return step


def remaining_error_fc(step, sensitivity_mv_per_v, gain_mv_per_fc):
    """Baseline distance, in fC, between a start and the fixed point the step predicts."""
    if gain_mv_per_fc <= 0:
        raise MeasureError("the shaper gain must be positive")
    return abs(float(np.dot(sensitivity_mv_per_v, step))) / gain_mv_per_fc


def per_period(factor, periods):
    """Contraction of one period from that of a shot of several periods."""
    if not 0 <= factor <= 1.0 + HELD:
        raise MeasureError(f"contraction factor {factor:.6g} lies outside 0 to 1")
    return min(factor, 1.0) ** (1.0 / periods)


def map_jacobian(begin, end, moved_begin, moved_end):
    """Jacobian of the map from begin to end, from one shot and one perturbed shot a column."""
    begin, end = np.asarray(begin, float), np.asarray(end, float)
    starts = np.asarray(moved_begin, float) - begin[:, None]
    ends = np.asarray(moved_end, float) - end[:, None]
    if abs(np.linalg.det(starts)) < 1e-30:
        raise MeasureError("the perturbed shots did not move the integrators apart")
    return ends @ np.linalg.inv(starts)


def check_plan(train_fc, high, low):
    """Slots of a check run as (charge, kind): train pulses, probes right after a pulse, spaced probes."""
    return [(train_fc, "train"), (train_fc, "train"), (high, "after_pulse"), (train_fc, "train"),
            (low, "after_pulse"), (train_fc, "train"), (0.0, "empty"), (low, "spaced"), (train_fc, "train"),
            (0.0, "empty"), (high, "spaced"), (train_fc, "train")]


def slot_flags(starts, edges):
    """Flags owned by each pulse: those from its start to the next pulse's start."""
    starts = sorted(starts)
    if not starts:
        raise MeasureError("no pulse to own the flags")
    bounds = starts[1:] + [math.inf]
    return [sum(1 for edge in edges if begin <= edge < end) for begin, end in zip(starts, bounds)]


def flag_count_errors(flags, charge, low, high):
    """Wrong, missed and extra flags of one pulse: none at or below low, exactly one at or above high."""
    if flags < 0:
        raise MeasureError("a negative count of flags")
    errors = {"wrong": 0, "missed": 0, "extra": 0}
    if charge <= low:
        errors["wrong"] = flags
    else:
        errors["extra"] = max(flags - 1, 0)
        if charge >= high and flags == 0:
            errors["missed"] = 1
    return errors


def duty(time, state):
    """Share of the run's time in which a logic state is true, on a time axis with uneven steps."""
    time, state = np.asarray(time, float), np.asarray(state, bool)
    if len(time) < 2 or len(time) != len(state) or np.any(np.diff(time) < 0):
        raise MeasureError("duty needs a rising time axis and one state a point")
    return float(np.sum(np.diff(time) * state[:-1]) / (time[-1] - time[0]))


def hold_edges(time, hold, vdd):
    """First rising edge of the hold and the falling edge after it."""
    time, hold = np.asarray(time, float), np.asarray(hold, float)
    rises = rising_edges(time, hold, 0.5 * vdd)
    if not rises:
        raise MeasureError("the hold never rises")
    falls = [edge for edge in rising_edges(time, -hold, -0.5 * vdd) if edge > rises[0]]
    if not falls:
        raise MeasureError("the hold never falls after it rises")
    return rises[0], falls[0]


def engage_delay(time, shaper, baseline, level, rise):
    """Time from the shaper output's first rise above baseline plus level to the hold's rising edge.

    Negative when the hold rises before the output reaches that level."""
    time, shaper = np.asarray(time, float), np.asarray(shaper, float)
    above = np.nonzero(shaper > baseline + level)[0]
    if len(above) == 0:
        raise MeasureError("the shaper output never reaches the level")
    index = above[0]
    if index == 0:
        raise MeasureError("the shaper output starts above the level")
    fraction = (baseline + level - shaper[index - 1]) / (shaper[index] - shaper[index - 1])
    crossing = time[index - 1] + fraction * (time[index] - time[index - 1])
    return rise - crossing


def change_across(time, values, at, before, after):
    """Change of a waveform from a time before an edge to a time after it."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not time[0] <= at - before < at + after <= time[-1]:
        raise MeasureError("the window around the edge lies outside the run")
    return float(np.interp(at + after, time, values) - np.interp(at - before, time, values))


# the bench

class Load:
    def __init__(self, folder, header, netlist, temp, vdd, initial, period_us=PERIOD_US):
        extra = [".param qtrain=0 train_count=0 ic_servo=0.9 ic_lcc=0.5 qprobe2=0 probe2_at=1u",
                 f"vtrain qtrain 0 pulse(0 {{qtrain*1e-7}} {TRAIN_AT_US}u 2n 2n 8n {period_us}u {{train_count}})",
                 "btrain 0 in i=v(qtrain)",
                 "vprobe qprobe 0 pwl(0 0 {probe2_at} 0 {probe2_at+2n} {qprobe2*1e-7} {probe2_at+10n} "
                 "{qprobe2*1e-7} {probe2_at+12n} 0)",
                 "bprobe 0 in i=v(qprobe)",
                 f".ic v({STATES[0]})={{ic_servo}} v({STATES[1]})={{ic_lcc}}"]
        self.deck = write_deck(folder, header, netlist, extra=extra, name="load.sp")
        self.folder, self.temp, self.vdd = folder, temp, vdd
        self.initial = np.asarray(initial, float)
        self.period_us = period_us
        self.step_ns = 20 if period_us <= 20 else 200
        self.shots = 0
        self.runs = 0
        self.extra_include = None
        self.charge = None

    def close(self):
        pass

    def run(self, state, code, length_us, train_fc=0.0, count=0, probes=(), step_ns=20):
        """One transient from the integrator voltages given; returns time, sh_out, hit and the integrators."""
        state = np.asarray(state, float)
        probes = list(probes)
        first = probes[0] if probes else (1e6, 0.0)
        second = probes[1] if len(probes) > 1 else (1e6, 0.0)
        # each run is its own batch ngspice: under .ic the operating point failed to converge in a piped session
        self.runs += 1
        commands = ["set num_threads=1", "alterparam force=1", f"alterparam forced_code={code}",
                    "alterparam clock_cycles=0", "alterparam qtest=0", "alterparam ileak=10n",
                    f"alterparam vdd={self.vdd}", f"alterparam qtrain={train_fc:.6f}",
                    f"alterparam train_count={count}", f"alterparam ic_servo={state[0]:.9f}",
                    f"alterparam ic_lcc={state[1]:.9f}", f"alterparam qpulse={first[1]:.6f}",
                    f"alterparam pulse_at={first[0]:.6g}u", f"alterparam qprobe2={second[1]:.6f}",
                    f"alterparam probe2_at={second[0]:.6g}u", "reset", f"option temp={self.temp}", ACCURACY,
                    f"tran 5n {length_us:.6g}u 0 {step_ns}n",
                    f"wrdata shot.dat v(xchannel.sh_out) v(hit) v(xchannel.hold) v({STATES[0]}) "
                    f"v({STATES[1]}) v(qdet) v(qtrain) v(qprobe)"]
        deck = self.folder / "shot.sp"
        body = self.deck.read_text().rstrip()
        if not body.endswith(".end"):
            raise MeasureError(f"{self.deck} does not end with .end")
        extra = [f'.include "{self.extra_include}"'] if self.extra_include else []
        if extra:
            commands[-1] += " v(qcheck)"
        deck.write_text("\n".join([body[:-len(".end")].rstrip(), *extra, ".control", *commands, ".endc", ".end",
                                   ""]))
        result = self.folder / "shot.dat"
        result.unlink(missing_ok=True)
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True,
                             timeout=3600)
        (self.folder / f"load{self.runs}.log").write_text(run.stdout + run.stderr)
        if run.returncode or re.search(r"simulation interrupted|timestep too small|simulation\(s\) aborted",
                                       run.stdout + run.stderr, re.I):
            raise MeasureError(f"ngspice failed on load run {self.runs}, see load{self.runs}.log")
        columns = read_wrdata(result, 9 if extra else 8)[1]
        time = read_wrdata(result, 9 if extra else 8)[0]
        shaper, hit, hold, servo, lcc, probe, train, probe2 = columns[:8]
        self.charge = columns[8] if extra else probe + train + probe2
        if hold[0] > 0.5 * self.vdd:
            raise MeasureError(f"load run {self.runs} started with the loops held")
        return time, shaper, hit, hold, np.array([servo, lcc]), probe + train + probe2

    def shot(self, state, code, train_fc):
        """Integrators after the first period and at the end, the baseline after the first period, and the duty.

        The first period starts unheld from the operating point, which no period of the steady state does,
        so the map is taken from the end of the first period to the end of the shot."""
        self.shots += 1
        time, shaper, _, hold, integrators, _ = self.run(state, code, SHOT_PERIODS * self.period_us, train_fc,
                                                         SHOT_PERIODS + 1, step_ns=self.step_ns)
        first = np.searchsorted(time, self.period_us * 1e-6)
        last = np.searchsorted(time, (SHOT_PERIODS - 1) * self.period_us * 1e-6)
        # the last period alone gives the drift of a held integrator
        self.last_period = integrators[:, -1] - integrators[:, last]
        held = hold[first:] > 0.5 * self.vdd
        return integrators[:, first], integrators[:, -1], shaper[first], duty(time[first:], held)

    def steady(self, code, train_fc, gain_mv_per_fc, start=None):
        """Periodic steady state of the train: state, contraction per period, predicted error and shots."""
        state = np.array(self.initial if start is None else start, float)
        begin, end, baseline, held_share = self.shot(state, code, train_fc)
        moved_begin, moved_end = np.zeros((2, 2)), np.zeros((2, 2))
        sensitivity = np.zeros(2)
        for index in range(2):
            moved = state.copy()
            moved[index] += STEP_V
            moved_begin[:, index], moved_end[:, index], moved_baseline, _ = self.shot(moved, code, train_fc)
            sensitivity[index] = (moved_baseline - baseline) * 1e3 / STEP_V
        jacobian = map_jacobian(begin, end, moved_begin, moved_end)
        for _ in range(MAX_STEPS):
            held = held_loops(held_share)
            step = newton_step(begin, end, jacobian, held)
            error = remaining_error_fc(step, sensitivity, gain_mv_per_fc)
            if error < TOLERANCE_FC:
                break
            # the first period moves the integrators by about the same amount from any nearby start
            state = state + step
            begin, end, baseline, held_share = self.shot(state, code, train_fc)
        else:
            raise MeasureError(f"no steady state of the {train_fc:g} fC train after {MAX_STEPS} steps")
        periods = SHOT_PERIODS - 1
        factors = [per_period(min(max(jacobian[index, index], 0.0), 1.0), periods) for index in range(2)]
        held = held_loops(held_share)
        drift = [float(self.last_period[index]) if loop_held else 0.0 for index, loop_held in enumerate(held)]
        drift_fc_per_ms = abs(float(np.dot(sensitivity, drift))) / gain_mv_per_fc * 1e3 / self.period_us
        # the loops' share of the baseline, from the integrators one period into the steady state
        shift_fc = float(np.dot(sensitivity, begin - self.initial)) / gain_mv_per_fc
        return {"state": state, "lambda": factors, "error_fc": error, "duty": held_share, "drift_v": drift,
                "drift_fc_per_ms": drift_fc_per_ms, "held": held, "shift_fc": shift_fc,
                "sensitivity": sensitivity}

    def check(self, state, code, train_fc, threshold_fc):
        """Flags of the train from its steady state, with probes 0.5 fC either side of the threshold.

        Each probe is fired twice: once in a slot right after a train pulse, where the tail of that
        pulse adds to it, and once after an empty slot, where only the loops' baseline does. The spaced
        probes and the train pulses are judged; the tail that a 200 fC pulse leaves 10 us on is bounded
        by the recovery row instead, so the probes right after a pulse are only counted and printed."""
        high, low = threshold_fc + PROBE_MARGIN_FC, threshold_fc - PROBE_MARGIN_FC
        plan = check_plan(train_fc, high, low)
        pulses = [(TRAIN_AT_US + slot * self.period_us, charge) for slot, (charge, _) in enumerate(plan)]
        length = len(plan) * self.period_us + QUIET_US
        time, shaper, hit, *_ = self.run_pulses(state, code, length, pulses)
        found = find_pulses(time, self.charge, 1e-9)
        wanted = [pulse for pulse in pulses if pulse[1] > 0]
        if len(found) != len(wanted):
            raise MeasureError(f"{len(found)} pulses found in a check run of {len(wanted)}")
        edges = rising_edges(time, hit, 0.5 * self.vdd)
        counts = slot_flags([start for start, _ in found], edges)
        judged = {"wrong": 0, "missed": 0, "extra": 0}
        after_pulse = 0
        fired = iter(counts)
        for charge, kind in plan:
            if charge <= 0:
                continue
            flags = next(fired)
            errors = flag_count_errors(flags, charge, low, high)
            if kind == "after_pulse":
                after_pulse += sum(errors.values())
            else:
                for name, value in errors.items():
                    judged[name] += value
        judged["errors"] = judged["wrong"] + judged["missed"] + judged["extra"]
        return judged, after_pulse

    def run_pulses(self, state, code, length_us, pulses):
        """A run with its detector pulses given as (time in us, charge in fC), on a PWL of their own."""
        points = ["0 0"]
        for start, charge in pulses:
            if charge <= 0:
                continue
            amplitude = charge * 1e-7
            points += [f"{start:.6g}u 0", f"{start + 0.002:.6g}u {amplitude:.6g}",
                       f"{start + 0.010:.6g}u {amplitude:.6g}", f"{start + 0.012:.6g}u 0"]
        (self.folder / "check_pulses.spice").write_text("vcheck qcheck 0 pwl(" + " ".join(points) + ")\n"
                                                         "bcheck 0 in i=v(qcheck)\n")
        self.extra_include = self.folder / "check_pulses.spice"
        try:
            time, shaper, hit, hold, integrators, _ = self.run(state, code, length_us, step_ns=self.step_ns)
        finally:
            self.extra_include = None
        return time, shaper, hit, hold, integrators

    def quiet_baseline(self, state, code):
        time, shaper, *_ = self.run(state, code, QUIET_US)
        return float(shaper[-1])

    def gain(self, state, code, charge_fc=4.0):
        """Shaper gain in mV/fC at the threshold's charge, from one pulse on the quiet channel.

        The pulse comes late, because the d_cosim start-up moves the baseline for the first microseconds."""
        at = 8.0
        time, shaper, *_ = self.run(state, code, at + 4.0, probes=[(at, charge_fc)])
        before = shaper[time < at * 1e-6]
        peak = shaper[time > at * 1e-6].max()
        if len(before) == 0:
            raise MeasureError("no baseline before the gain pulse")
        return (peak - before[-1]) * 1e3 / charge_fc


    def edges(self, state, code, gain_mv_per_fc, sensitivity, charge_fc=4.0, level_fc=1.0):
        """Engage delay of the hold, and the baseline moved by each hold edge, from one pulse on the quiet channel.

        The moves are the integrators' changes across each edge, as baseline in fC: at the rise, from the
        pulse to 50 ns after the edge (the leading edge that the servo took in), and at the release, from
        50 ns before to 500 ns after it (the charge that the release couples)."""
        at = 8.0
        time, shaper, _, hold, integrators, _ = self.run(state, code, at + 25.0, probes=[(at, charge_fc)], step_ns=5)
        before = shaper[time < at * 1e-6]
        if len(before) == 0:
            raise MeasureError("no baseline before the edge pulse")
        rise, fall = hold_edges(time, hold, self.vdd)
        delay = engage_delay(time, shaper, before[-1], level_fc * gain_mv_per_fc * 1e-3, rise)
        moves = {}
        for name, edge, start, end in (("rise", rise, rise - at * 1e-6, 50e-9), ("release", fall, 50e-9, 500e-9)):
            volts = [change_across(time, integrators[index], edge, start, end) for index in range(2)]
            moves[name] = float(np.dot(sensitivity, volts)) / gain_mv_per_fc
        return {"engage_delay_ns": delay * 1e9, "rise_fc": moves["rise"], "release_fc": moves["release"],
                "hold_us": (fall - rise) * 1e6}


def fc(volts, gain_mv_per_fc):
    return volts * 1e3 / gain_mv_per_fc


def operating_state(channel):
    """Integrator voltages of the quiet channel at its operating point."""
    text = channel.spice.send("alterparam force=1", "alterparam clock_cycles=0", "alterparam qpulse=0", "reset",
                              "op", f"print v({STATES[0]}) v({STATES[1]})")
    values = []
    for node in STATES:
        for line in text.splitlines():
            if line.strip().startswith(f"v({node})"):
                values.append(float(line.split("=")[1]))
                break
        else:
            raise MeasureError(f"the operating point gave no value for {node}")
    return values
