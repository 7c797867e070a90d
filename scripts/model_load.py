"""Long runs of the real-number model: the trim search with the loops active and frozen, the baseline shift
against hit rate, and the return after a burst."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_run
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "model"
PARAMS = "model/typical.params"
MODEL = "the real-number model (model/*.sv)"
LOOPS = ("the loop constants (servo, hold timers, leakage loop, clamp) are design values of the schematics, "
         "not fits")
JOBS = int(os.environ.get("MODEL_JOBS", "2"))


# bench output

def read_run(text):
    """The shaper gain and the samples of a model run: kind, time in ns, sh_out and held baseline in mV."""
    gains = re.findall(r"^shaper_gain_mv_fc = (\S+)$", text, re.M)
    if len(gains) != 1:
        raise MeasureError(f"{len(gains)} lines of shaper_gain_mv_fc, one expected")
    gain = float(gains[0])
    if not gain > 0:
        raise MeasureError(f"shaper gain {gain:g} mV/fC is not positive")
    samples = {"quiet": [], "before": [], "sample": []}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in samples:
            continue
        try:
            samples[words[0]].append((float(words[1]), float(words[2]), float(words[3])))
        except (IndexError, ValueError):
            raise MeasureError(f"unparsed sample line: {line}") from None
    if len(samples["quiet"]) != 1:
        raise MeasureError(f"{len(samples['quiet'])} quiet samples, one expected")
    return gain, {kind: np.array(rows, float).reshape(-1, 3) for kind, rows in samples.items()}


def read_steps(text):
    """Code and hits of each step of a search, and the code it ended on."""
    steps = [(int(code), int(hits)) for code, hits in re.findall(r"^step code (\d+) hits (\d+)$", text, re.M)]
    codes = re.findall(r"^code = (\d+)$", text, re.M)
    if len(steps) != 5 or len(codes) != 1:
        raise MeasureError(f"{len(steps)} steps and {len(codes)} final codes, 5 and 1 expected")
    return steps, int(codes[0])


# measurements

def shift_fc(values_mv, quiet_mv, gain_mv_fc):
    """Baseline shift in fC, positive when sh_out sits above its quiet level."""
    if not gain_mv_fc > 0:
        raise MeasureError("the gain must be positive")
    return (np.asarray(values_mv, float) - quiet_mv) / gain_mv_fc


def window_mean(times, values, start, end):
    times, values = np.asarray(times, float), np.asarray(values, float)
    inside = (times >= start) & (times < end)
    if not inside.any():
        raise MeasureError(f"no sample from {start:g} to {end:g} ns")
    return float(values[inside].mean())


def settled_shift(times, shifts, window_ns, tolerance_fc):
    """Mean shift over the last window and its change from the window before; a change above the
    tolerance means the loops have not settled."""
    times = np.asarray(times, float)
    if len(times) < 2 or np.any(np.diff(times) <= 0):
        raise MeasureError("the sample times must rise")
    end = times[-1] + 1.0
    if end - 2 * window_ns < times[0]:
        raise MeasureError("the run is shorter than two windows")
    last = window_mean(times, shifts, end - window_ns, end)
    earlier = window_mean(times, shifts, end - 2 * window_ns, end - window_ns)
    drift = last - earlier
    if abs(drift) > tolerance_fc:
        raise MeasureError(f"the shift still moves by {drift:.4f} fC a window of {window_ns / 1e6:g} ms")
    return last, drift


def return_time(times, shifts, tolerance_fc, start=None):
    """Time from start after which the shift stays within the tolerance; the last sample must be inside."""
    times, shifts = np.asarray(times, float), np.asarray(shifts, float)
    if len(times) == 0 or len(times) != len(shifts) or np.any(np.diff(times) <= 0):
        raise MeasureError("the samples must be non-empty with rising times")
    start = times[0] if start is None else start
    outside = np.flatnonzero(np.abs(shifts) > tolerance_fc)
    if len(outside) and outside[-1] == len(times) - 1:
        raise MeasureError(f"the shift is {shifts[-1]:.4f} fC at the end of the run, outside {tolerance_fc:g} fC")
    if not len(outside):
        return 0.0
    return float(times[outside[-1] + 1] - start)


def largest(shifts):
    """The shift of largest magnitude, with its sign."""
    shifts = np.asarray(shifts, float)
    if not len(shifts):
        raise MeasureError("no shift")
    return float(shifts[np.argmax(np.abs(shifts))])


# runs

def run(binary, arguments, folder, name):
    command = [str(binary), f"+model_params={ROOT / PARAMS}", *arguments]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=3600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    said = result.stdout + result.stderr
    if result.returncode or "%Fatal" in said or "%Error" in said:
        raise MeasureError(f"{name}: the model run failed (log in {folder / name}.log)")
    return result.stdout


def build():
    binaries = [str(BUILD.relative_to(ROOT) / name) for name in ("train_tb", "trim_5000", "trim_200")]
    made = subprocess.run(["make", "-s", "-C", str(ROOT), *binaries], capture_output=True, text=True)
    if made.returncode:
        raise MeasureError(f"the model did not build: {(made.stdout + made.stderr).strip()[-2000:]}")
    model_run.build()


def train(folder, name, charge_fc, spacing_ns, pulses, quiet_ns=0.0, sample_ns=10000.0, extra=()):
    text = run(BUILD / "train_tb", [f"+charge_fc={charge_fc:g}", f"+pulses={pulses}", f"+spacing_ns={spacing_ns:g}",
                                    f"+quiet_ns={quiet_ns:g}", f"+sample_ns={sample_ns:g}", "+model_noise_off",
                                    *extra], folder, name)
    return read_run(text)


def header(target, generator):
    return [f"# written by make {target} ({generator}) from {MODEL} with {PARAMS}", f"# {LOOPS}"]


SEEDS = (1, 2, 3, 4)


def trim_record(folder, target_fc):
    """Searches at the silicon spacing and at 20 us, loops active and frozen, noiseless and with noise."""
    cases = [(gap, frozen, seed) for gap in (5000, 200) for seed in (None, *SEEDS) for frozen in (False, True)
             if gap == 5000 or seed in (None, 1)]

    def one(case):
        gap, frozen, seed = case
        name = f"trim_{gap}_{'frozen' if frozen else 'active'}_{'seed' + str(seed) if seed else 'quiet'}"
        extra = [f"+target_fc={target_fc:g}", f"+model_seed={seed}" if seed else "+model_noise_off"]
        if frozen:
            extra.append("+model_loops_frozen")
        text = run(BUILD / f"trim_{gap}", extra, folder, name)
        steps, code = read_steps(text)
        gain, samples = read_run(text)
        shifts = shift_fc(samples["before"][:, 1], samples["quiet"][0, 1], gain)
        return case, steps, code, float(shifts[-64:].mean()), largest(shifts)

    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(one, cases))

        # rnd 1 at every final code; rnd 0 at the first code above the noiseless search's, whose threshold lies
        # just above the target, with either loop state
        codes = sorted({code for _, _, code, _, _ in results})
        trimmed = dict(zip(codes, pool.map(lambda code: model_run.threshold(ROOT / PARAMS, code, 1), codes)))
        deciding = results[0][2] + 1
        edge = list(pool.map(lambda extra: model_run.threshold(ROOT / PARAMS, deciding, 0, extra=extra),
                             [(), ("+model_loops_frozen",)]))

    lines = header("model-trim", "scripts/model_load.py trim")
    lines += [f"# trim logic (rtl/trim.sv) with 64 pulses a step at {target_fc:g} fC, 10 nA leakage; the threshold",
              "# is the model's at the final code with rnd 1, noiseless, bisected to 0.002 fC; the shift is sh_out",
              "# just before each test pulse against the quiet level, over the shaper gain",
              "spacing_us loops noise steps(code:hits) code threshold_fc last_step_shift_fc largest_shift_fc"]
    for (gap, frozen, seed), steps, code, last, worst in results:
        steps_text = ",".join(f"{c}:{h}" for c, h in steps)
        lines.append(f"{gap * 0.1:g} {'frozen' if frozen else 'active'} {'seed' + str(seed) if seed else 'off'} "
                     f"{steps_text} {code} {trimmed[code]:.4f} {last:.4f} {worst:.4f}")
    same = {}
    for (gap, frozen, seed), _, code, _, _ in results:
        same.setdefault((gap, seed), []).append(code)
    for (gap, seed), pair in same.items():
        lines.append(f"same_code_{gap * 0.1:g}us_{'seed' + str(seed) if seed else 'noiseless'} = "
                     f"{'yes' if pair[0] == pair[1] else 'no'}")
    lines += [f"# single pulse after 3 us of quiet, code {deciding} with rnd 0, noiseless",
              f"threshold_code{deciding}_rnd0_active_fc = {edge[0]:.4f}",
              f"threshold_code{deciding}_rnd0_frozen_fc = {edge[1]:.4f}"]
    return lines


RATES_KHZ = (1, 2, 5, 10, 20, 30, 50, 70, 100)
CHARGES_FC = (4, 20, 200)
RATE_RUN_NS = 40e6
WINDOW_NS = 5e6
DRIFT_FC = 0.005
LONG_CHARGE_FC = 3.5
LONG_RUN_NS = 200e6


def train_shift(folder, charge_fc, spacing_ns, run_ns, frozen=False):
    pulses = int(run_ns / spacing_ns)
    name = f"train_{charge_fc:g}fc_{spacing_ns:g}ns{'_frozen' if frozen else ''}"
    gain, samples = train(folder, name, charge_fc, spacing_ns, pulses,
                          extra=["+model_loops_frozen"] if frozen else [])
    before = samples["before"]
    shifts = shift_fc(before[:, 1], samples["quiet"][0, 1], gain)
    held = shift_fc(before[:, 2], samples["quiet"][0, 2], gain)
    shift, drift = settled_shift(before[:, 0], shifts, WINDOW_NS, DRIFT_FC)
    held_shift, _ = settled_shift(before[:, 0], held, WINDOW_NS, DRIFT_FC)
    return shift, drift, held_shift


def read_func(path, name="shift_3p5fc_fc"):
    """A figure that the transistors' shooting bench prints for its trains, such as the loops' shift of the
    3.5 fC train, or None without a log.

    signoff sim prints the figures as name=value, separated by commas; the bench itself prints name = value."""
    if path is None:
        return None
    text = Path(path).read_text()
    values = re.findall(rf"\b{re.escape(name)} ?= ?([^,\s]+)", text)
    if len(values) != 1:
        raise MeasureError(f"{path}: {len(values)} lines of {name}, one expected")
    try:
        return float(values[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {values[0]} is not a number") from None


def rate_record(folder, plot, func_log):
    cases = [(charge, rate) for charge in CHARGES_FC for rate in RATES_KHZ]
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda case: train_shift(folder, case[0], 1e6 / case[1], RATE_RUN_NS), cases))
        tails = list(pool.map(lambda case: train_shift(folder, case[0], 1e6 / case[1], RATE_RUN_NS, True), cases))
        long = pool.submit(train_shift, folder, LONG_CHARGE_FC, 10000.0, LONG_RUN_NS)
        long_tail = pool.submit(train_shift, folder, LONG_CHARGE_FC, 10000.0, LONG_RUN_NS, True)
        long, long_tail = long.result(), long_tail.result()

    lines = header("model-rate", "scripts/model_load.py rate")
    lines += [f"# periodic trains from the quiet state, {RATE_RUN_NS / 1e6:g} ms each, noiseless, 10 nA leakage;",
              "# shift is sh_out just before a pulse against the quiet level, over the shaper gain, averaged over",
              f"# the last {WINDOW_NS / 1e6:g} ms; drift is its change from the {WINDOW_NS / 1e6:g} ms before (settled "
              f"within {DRIFT_FC:g} fC);",
              "# tail is the same with +model_loops_frozen, the previous pulses' tails alone; loops is shift less",
              "# tail, the part that the servo and the leakage loop add; held is the holder's baseline",
              "charge_fc rate_khz shift_fc drift_fc tail_fc loops_fc held_shift_fc"]
    for (charge, rate), (shift, drift, held), (tail, _, _) in zip(cases, results, tails):
        lines.append(f"{charge:g} {rate:g} {shift:.4f} {drift:.4f} {tail:.4f} {shift - tail:.4f} {held:.4f}")
    lines += [f"# {LONG_CHARGE_FC:g} fC every 10 us for {LONG_RUN_NS / 1e6:g} ms",
              f"long_train_shift_fc = {long[0]:.4f}", f"long_train_drift_fc = {long[1]:.4f}",
              f"long_train_tail_fc = {long_tail[0]:.4f}", f"long_train_loops_fc = {long[0] - long_tail[0]:.4f}"]
    if func_log is not None:
        lines += ["# the transistors at tt (signoff func bench, schematic blocks with the drawn core): the loops' share",
                  "# of the 3.5 fC train's shift from its periodic steady state, and the drift of the held integrators",
                  f"func_tt_shift_3p5fc_fc = {read_func(func_log):.4f}",
                  f"func_tt_held_drift_3p5fc_fc_per_ms = {read_func(func_log, 'held_drift_3p5fc_fc_per_ms'):.4f}",
                  f"func_tt_duty_3p5fc = {read_func(func_log, 'duty_3p5fc'):.3f}"]

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for charge in CHARGES_FC:
        values = [shift for (c, _), (shift, _, _) in zip(cases, results) if c == charge]
        loops = [shift - tail for (c, _), (shift, _, _), (tail, _, _) in zip(cases, results, tails) if c == charge]
        line, = axes.semilogx(RATES_KHZ, values, marker="o", label=f"{charge:g} fC")
        axes.semilogx(RATES_KHZ, loops, linestyle="--", color=line.get_color())
    axes.set_xlabel("hit rate (kHz)")
    axes.set_ylabel("baseline shift (fC)")
    axes.set_title("model, model/typical.params (make model-rate); dashed: loops only", fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(plot)
    return lines


BURST_PULSES = 100
BURST_CHARGE_FC = 200.0
BURST_QUIET_NS = 100e6
BURST_SAMPLE_NS = 10000.0
RETURN_FC = 0.1
BURST_TIMES_MS = (0.01, 0.02, 0.03, 0.05, 0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100)


def burst_record(folder):
    gain, samples = train(folder, "burst", BURST_CHARGE_FC, 10000.0, BURST_PULSES, BURST_QUIET_NS, BURST_SAMPLE_NS)
    quiet = samples["quiet"][0]
    times = np.concatenate([samples["before"][-1:, 0], samples["sample"][:, 0]])
    values = np.concatenate([samples["before"][-1:, 1], samples["sample"][:, 1]])
    held = np.concatenate([samples["before"][-1:, 2], samples["sample"][:, 2]])
    end = times[0] + 10.0 - 10000.0
    shifts = shift_fc(values, quiet[1], gain)
    held_shifts = shift_fc(held, quiet[2], gain)
    back = return_time(times, shifts, RETURN_FC, start=end)

    lines = header("model-burst", "scripts/model_load.py burst")
    lines += [f"# {BURST_PULSES} pulses of {BURST_CHARGE_FC:g} fC every 10 us from the quiet state, then quiet, noiseless,",
              "# 10 nA leakage; time from the last pulse; shift of sh_out and of the holder's",
              f"# baseline against their quiet levels, over the shaper gain, sampled every {BURST_SAMPLE_NS / 1e3:g} us",
              "time_ms shift_fc held_shift_fc"]
    for when in BURST_TIMES_MS:
        index = int(np.argmin(np.abs(times - end - when * 1e6)))
        lines.append(f"{(times[index] - end) / 1e6:.2f} {shifts[index]:.4f} {held_shifts[index]:.4f}")
    lines += ["# the largest shift is the last pulse's own tail, 10 us after it",
              f"largest_shift_fc = {largest(shifts):.4f}",
              f"return_within_{RETURN_FC:g}fc_ms = {back / 1e6:.3f}"]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=("trim", "rate", "burst"))
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--target-fc", type=float, default=4.0)
    parser.add_argument("--plot", default="doc/model-rate.png")
    parser.add_argument("--func-log", help="printout of the transistors' func bench at tt")
    parser.add_argument("--record-file", required=True)
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        build()
        if arguments.record == "trim":
            lines = trim_record(folder, arguments.target_fc)
        elif arguments.record == "rate":
            lines = rate_record(folder, arguments.plot, arguments.func_log)
        else:
            lines = burst_record(folder)
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        sys.exit(f"model_load: {error}")
    Path(arguments.record_file).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
