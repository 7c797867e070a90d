"""Sustained 200 fC train every 10 us from the quiet state, with a 4.6 fC pulse on the quiet channel and after it.

`recov` prints the baseline before every next slot of the train as baseline_fc and the flags beyond the
first of each pulse as extra_flags. `func` first runs the trim search of func.sp for the code and counts
every wrong, missed and extra flag of both runs in errors."""

import os
import sys
from pathlib import Path

import numpy as np

from load import slot_flags
from measure import MeasureError, find_pulses, read_wrdata, rising_edges, run_bench
from thr import channel_include, write_deck

ROOT = Path(__file__).resolve().parents[1]
TRAIN_FC = 200.0
TRAIN_COUNT = 300
PERIOD_US = 10.0
PROBE_FC = 4.6
PROBE_AFTER_US = 100.0
BEFORE_SLOT_NS = 20.0
REPORTED = (1, 50, 100, 200, 300)
# recov.sp's own code; the baseline does not depend on it
RECOV_CODE = 15
# d_cosim toggles its outputs in the first nanoseconds of a run
RELEASED_US = 1.0


def split_pulses(pulses):
    """The quiet channel's 4.6 fC pulse, the train and the 4.6 fC pulse after it, checked against the bench."""
    if len(pulses) != TRAIN_COUNT + 2:
        raise MeasureError(f"{len(pulses)} pulses found, expected {TRAIN_COUNT} train pulses and two of {PROBE_FC} fC")
    first, *train, last = sorted(pulses)
    for start, charge in (first, last):
        if abs(charge * 1e15 - PROBE_FC) > 0.05 * PROBE_FC:
            raise MeasureError(f"a pulse of {charge * 1e15:.3g} fC where {PROBE_FC} fC was expected")
    if any(abs(charge * 1e15 - TRAIN_FC) > 0.05 * TRAIN_FC for _, charge in train):
        raise MeasureError(f"a train pulse differs from {TRAIN_FC} fC by more than 5%")
    gaps = np.diff([start for start, _ in train])
    if np.any(np.abs(gaps - PERIOD_US * 1e-6) > 0.01 * PERIOD_US * 1e-6):
        raise MeasureError(f"the train pulses are not {PERIOD_US} us apart")
    if abs(last[0] - train[-1][0] - PROBE_AFTER_US * 1e-6) > 0.1e-6:
        raise MeasureError(f"the last pulse is not {PROBE_AFTER_US} us after the train")
    if first[0] > train[0][0] - 3e-6:
        raise MeasureError("the quiet channel's pulse is less than 3 us before the train")
    return first, train, last


def slot_baselines(time, shaper, starts, reference, gain_mv_per_fc):
    """Shaper output BEFORE_SLOT_NS before each next slot, against the quiet level, in fC."""
    if gain_mv_per_fc <= 0:
        raise MeasureError("the shaper gain must be positive")
    at = np.asarray(starts, float) + PERIOD_US * 1e-6 - BEFORE_SLOT_NS * 1e-9
    if len(at) and (at[0] < time[0] or at[-1] > time[-1]):
        raise MeasureError("a slot lies outside the run")
    return (np.interp(at, time, shaper) - reference) * 1e3 / gain_mv_per_fc


def measure(time, hit, charge, shaper, hold, servo, gate, held, vdd):
    time = np.asarray(time, float)
    first, train, last = split_pulses(find_pulses(time, charge, 1e-9))
    before = (time >= first[0] - 2e-6) & (time <= first[0] - 0.1e-6)
    if before.sum() < 2:
        raise MeasureError("no quiet samples before the first pulse")
    reference = float(np.mean(shaper[before]))
    peak = float(np.max(shaper[(time > first[0]) & (time < first[0] + 3e-6)]))
    gain = (peak - reference) * 1e3 / PROBE_FC
    baselines = slot_baselines(time, shaper, [start for start, _ in train], reference, gain)
    over = np.nonzero(np.abs(baselines) > 1.0)[0]

    edges = rising_edges(time, hit, 0.5 * vdd)
    counts = slot_flags([first[0], *[start for start, _ in train], last[0]], edges)
    early = sum(1 for edge in edges if RELEASED_US * 1e-6 <= edge < first[0])
    missed = sum(1 for flags in counts if flags == 0)
    extra = early + sum(max(flags - 1, 0) for flags in counts)

    # the loops' state 10 us after the last train pulse, against the quiet channel
    end = train[-1][0] + PERIOD_US * 1e-6 - BEFORE_SLOT_NS * 1e-9
    quiet = first[0] - 0.1e-6

    def moved(values):
        return (np.interp(end, time, values) - np.interp(quiet, time, values)) * 1e3

    window = (time >= train[-11][0]) & (time < train[-1][0])
    steps, states = np.diff(time[window]), hold[window][:-1] > 0.5 * vdd
    figures = {"gain_mv_per_fc": f"{gain:.4g}", "baseline_fc": f"{np.abs(baselines).max():.4g}",
               "worst_pulse": int(np.abs(baselines).argmax()) + 1, "pulses_beyond_1fc": len(over)}
    if len(over):
        figures["first_beyond_1fc"] = int(over[0]) + 1
    figures.update({f"baseline_{number}_fc": f"{baselines[number - 1]:.4g}" for number in REPORTED})
    figures["probe_baseline_fc"] = f"{(np.interp(last[0] - BEFORE_SLOT_NS * 1e-9, time, shaper) - reference) * 1e3 / gain:.4g}"
    figures.update({"quiet_flags": counts[0], "probe_flags": counts[-1], "missed": missed, "extra_flags": extra,
                    "errors": missed + extra, "duty_last_10": f"{np.sum(steps * states) / np.sum(steps):.3f}",
                    "servo_end_mv": f"{moved(servo):.4g}", "gate_end_mv": f"{moved(gate):.4g}",
                    "held_over_shaper_end_mv": f"{(np.interp(end, time, held) - np.interp(end, time, shaper)) * 1e3:.4g}"})
    return figures


def run(folder, header, netlist, code, vdd):
    """The sustained deck at a forced code in a folder of its own, and its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_deck(folder, header, netlist)
    run_bench(folder, ROOT / "benches" / "sustained.sp",
              [channel_include(folder, header, netlist), ("forced_code=15", f"forced_code={code}")], timeout=5400)
    time, columns = read_wrdata(folder / "sustained.dat", 8)
    hit, qdet, qtrain, shaper, hold, servo, gate, held = columns
    return measure(time, hit, qdet + qtrain, shaper, hold, servo, gate, held, vdd)


def main(mode):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        if mode == "recov":
            figures = run(folder / "sustained", header, netlist, RECOV_CODE, vdd)
            figures["code"] = RECOV_CODE
        elif mode == "func":
            from func import train_run
            write_deck(folder, header, netlist)
            search = train_run(folder, header, netlist, vdd)
            figures = run(folder / "sustained", header, netlist, search["code"], vdd)
            figures.update({"code": search["code"], "search_errors": search["errors"],
                            "sustained_errors": figures["errors"],
                            "errors": search["errors"] + figures["errors"]})
        else:
            raise MeasureError(f"mode {mode!r} is neither recov nor func")
    except MeasureError as error:
        sys.exit(f"sustained {mode}: {error} (logs in {folder})")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "")
