import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, find_pulses, read_wrdata, rising_edges, smallest_headroom

CSA_DEVICES = ("input", "sink", "cascode", "load")

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])


def level(time, value, begin, end):
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError(f"no samples between {begin:.3g} and {end:.3g} s")
    return float(np.mean(value[inside]))


try:
    time, (hit, qdet, shaper) = read_wrdata(folder / "recov.dat", 3)
    pulses = find_pulses(time, qdet, 1e-9)
    if len(pulses) != 4:
        raise MeasureError(f"{len(pulses)} pulses found, expected the gain pulse and three large ones")
    start, charge = pulses[0]
    baseline = level(time, shaper, start - 2e-6, start - 0.1e-6)
    gain = (np.max(shaper[(time > start) & (time < start + 3e-6)]) - baseline) / (charge * 1e15)
    if not gain > 0:
        raise MeasureError("the shaper gives no positive pulse for the gain charge")
    print(f"gain_mv_per_fc = {gain * 1e3:.4g}")
    edges = rising_edges(time, hit, 0.5 * vdd)
    extra, worst = 0, 0.0
    for number, (start, charge) in enumerate(pulses[1:], 1):
        end = pulses[number + 1][0] if number + 1 < len(pulses) else time[-1]
        if end - start < 12e-6:
            raise MeasureError("a pulse has less than 12 us after it")
        flags = sum(1 for edge in edges if start <= edge < end)
        before = level(time, shaper, start - 2e-6, start - 0.1e-6)
        after = level(time, shaper, start + 9.9e-6, start + 10.1e-6)
        error = abs(after - before) / gain
        name = f"{charge * 1e15:.0f}fc"
        print(f"flags_{name} = {flags}")
        print(f"baseline_{name}_fc = {error:.4g}")
        extra += max(flags - 1, 0)
        worst = max(worst, error)
        if flags == 0:
            raise MeasureError(f"the {name} pulse raised no flag at all")

    # csa devices during the largest pulse
    start, charge = max(pulses[1:], key=lambda pulse: pulse[1])
    device_time, columns = read_wrdata(folder / "headroom.dat", 2 * len(CSA_DEVICES))
    pairs = list(zip(columns[0::2], columns[1::2]))
    for name, pair in zip(CSA_DEVICES, pairs):
        alone, _ = smallest_headroom(device_time, [pair], start, start + 10e-6)
        print(f"csa_headroom_{name}_mv = {alone * 1e3:.4g}")
    margin, _ = smallest_headroom(device_time, pairs, start, start + 10e-6)
    print(f"csa_headroom_mv = {margin * 1e3:.4g}")
except MeasureError as error:
    sys.exit(f"recov: {error}")
print(f"extra_flags = {extra}")
print(f"baseline_fc = {worst:.4g}")
