"""Time from power-up until the shaper baseline stays within READY_MV of its final value."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, read_wrdata

READY_MV = 0.5
SETTLED_MV_PER_MS = 0.01


def ready_time(time, baseline, tolerance):
    """Last time the baseline lies outside tolerance of its final value; the run's end when it never settles."""
    time, baseline = np.asarray(time, float), np.asarray(baseline, float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("the time must rise")
    outside = np.nonzero(np.abs(baseline - baseline[-1]) > tolerance)[0]
    if not len(outside):
        return float(time[0])
    return float(time[min(outside[-1] + 1, len(time) - 1)])


def end_slope(time, baseline, span):
    """Slope of the baseline over the last span of the run, in its units per second."""
    time, baseline = np.asarray(time, float), np.asarray(baseline, float)
    late = time >= time[-1] - span
    if late.sum() < 2:
        raise MeasureError("too few points at the end of the run")
    return float(np.polyfit(time[late], baseline[late], 1)[0])


if __name__ == "__main__":
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        time, (_, shaper, _, _, _, _, _, hold, hit) = read_wrdata(folder / "powerup.dat", 9)
        ready = ready_time(time, shaper, READY_MV * 1e-3)
        slope = end_slope(time, shaper, 10e-3)
        # volts per second read as millivolts per millisecond
        if abs(slope) > SETTLED_MV_PER_MS:
            raise MeasureError(f"the baseline still moves by {slope:.3g} mV/ms at the end of the run")
        vdd = float(os.environ["SIGNOFF_VDD"])
        flags = int(np.sum((hit[1:] > 0.5 * vdd) & (hit[:-1] <= 0.5 * vdd)))
    except MeasureError as error:
        sys.exit(f"powerup: {error}")
    print(f"ready_ms = {ready * 1e3:.4g}")
    print(f"end_slope_mv_per_ms = {slope:.3g}")
    print(f"flags = {flags}")
    print(f"held_at_end = {int(hold[-1] > 0.5 * vdd)}")
