import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, code_windows, core_decisions, read_wrdata, rising_edges

# a trip point more than 20 mV (nine codes, about 2 fC) from the dac level is taken as a wrong decision
TOLERANCE = 20e-3

# the ramp rests on the baseline where it lies within 1 mV of vref, for at least 1 us at the end of a window
REST = 1e-3
REST_TIME = 1e-6


def falling_edges(time, value, level):
    return rising_edges(time, -np.asarray(value, float), -level)


def releases(time, inp, vref, hit, windows, vdd):
    """Rising and falling trip points of every window, and the windows whose hit stays high on the baseline.

    After its peak the ramp falls back to vref and rests there until the window ends. Hit must be low at the
    last sample of that rest, or the window counts as held. The falling trip point is the ramp where hit
    first falls after its first rise. Trip points are None where hit never rises or never falls."""
    time, inp, vref, hit = (np.asarray(v, float) for v in (time, inp, vref, hit))
    ramp = inp - vref
    level = 0.5 * vdd
    held, rises, falls = 0, [], []
    for start, end, code, rnd in windows:
        inside = np.nonzero((time >= start) & (time < end))[0]
        if len(inside) < 3:
            raise MeasureError(f"the window of code {code} rnd {rnd} holds too few points")
        after = inside[int(np.argmax(ramp[inside])):]
        on_base = np.nonzero(np.abs(ramp[after]) < REST)[0]
        last = on_base[-1] if len(on_base) else None
        first = last
        while first is not None and first > 0 and abs(ramp[after[first - 1]]) < REST:
            first -= 1
        if last is None or time[after[last]] - time[after[first]] < REST_TIME:
            raise MeasureError(f"the ramp of code {code} rnd {rnd} never rests on the baseline")
        if hit[after[last]] > level:
            held += 1
        ups = rising_edges(time[inside], hit[inside], level)
        if not ups:
            rises.append(None)
            falls.append(None)
            continue
        rises.append(float(np.interp(ups[0], time, ramp)))
        downs = [t for t in falling_edges(time[inside], hit[inside], level) if t > ups[0]]
        falls.append(float(np.interp(downs[0], time, ramp)) if downs else None)
    return {"held": held, "rises": rises, "falls": falls}


def trip_points(time, ramp, hit, vdd):
    """Rising and falling trip points of one slow ramp up and back down, with exactly one rise and one fall."""
    time, ramp, hit = (np.asarray(v, float) for v in (time, ramp, hit))
    level = 0.5 * vdd
    if hit[0] > level:
        raise MeasureError("hit is high before the slow ramp starts")
    ups = rising_edges(time, hit, level)
    downs = falling_edges(time, hit, level)
    if len(ups) != 1:
        raise MeasureError(f"hit rises {len(ups)} times on the slow ramp, not once")
    if len(downs) != 1 or downs[0] < ups[0]:
        raise MeasureError("hit does not fall once after it rose on the slow ramp, so the falling trip point "
                           "lies below the ramp")
    peak = time[int(np.argmax(ramp))]
    if not ups[0] < peak < downs[0]:
        raise MeasureError("hit does not rise on the way up and fall on the way down")
    return float(np.interp(ups[0], time, ramp)), float(np.interp(downs[0], time, ramp))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        time, (inp, vref, vth, hit, rnd, *bits) = read_wrdata(folder / "core.dat", 10)
        windows = code_windows(time, rnd, bits, vdd)
        counts = core_decisions(time, inp, vref, vth, hit, windows, vdd, TOLERANCE)
        release = releases(time, inp, vref, hit, windows, vdd)
        slow_time, (slow_inp, slow_vref, slow_hit) = read_wrdata(folder / "core_slow.dat", 3)
        rise, fall = trip_points(slow_time, slow_inp - slow_vref, slow_hit, vdd)
    except MeasureError as error:
        sys.exit(f"core: {error}")

    # a hit that stays high on the baseline is a wrong decision as well
    counts["held"] = release["held"]
    counts["errors"] += release["held"]
    spans = [up - down for up, down in zip(release["rises"], release["falls"]) if up is not None and down is not None]
    if not spans:
        sys.exit("core: hit never rose and fell within one window")

    for name in ("errors", "missed", "extra", "order", "held", "windows"):
        print(f"{name} = {counts[name]}")
    print(f"lsb_mv = {counts['lsb'] * 1e3:.4g}")
    print(f"offset_mv = {counts['offset'] * 1e3:.4g}")
    print(f"hysteresis_ramp_mv = {float(np.median(spans)) * 1e3:.4g}")
    print(f"hysteresis_mv = {(rise - fall) * 1e3:.4g}")
    print(f"rise_code0_mv = {rise * 1e3:.4g}")
    print(f"fall_code0_mv = {fall * 1e3:.4g}")


if __name__ == "__main__":
    main()
