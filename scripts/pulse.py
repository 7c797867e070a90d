"""Gains and peaking time of the channel's pulse response, from the three pulses of the pulse bench."""

import os
import sys
from pathlib import Path

import numpy as np

from drift import step_response
from measure import MeasureError, find_pulses, read_wrdata, rising_edges

WINDOW_US = 15


def responses(time, qdet, csa, shaper, hit, vdd):
    """For each pulse: charge, CSA and shaper gain in mV/fC, peaking time in us, and whether hit rose."""
    time = np.asarray(time, float)
    pulses = find_pulses(time, qdet, 1e-9)
    if not pulses:
        raise MeasureError("no detector pulse found")
    edges = rising_edges(time, hit, 0.5 * vdd)
    rows = []
    for start, charge in pulses:
        inside = time < start + WINDOW_US * 1e-6
        row = step_response(time[inside], np.asarray(csa)[inside], np.asarray(shaper)[inside], start, charge * 1e15)
        after = inside & (time > start)
        row["peaking"] = (time[after][np.argmax(np.asarray(shaper)[after])] - start) * 1e6
        row["charge"] = charge * 1e15
        row["fired"] = any(start < edge < start + WINDOW_US * 1e-6 for edge in edges)
        rows.append(row)
    return rows


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        time, (qdet, csa, shaper, vth, hit) = read_wrdata(folder / "pulse.dat", 5)
        rows = responses(time, qdet, csa, shaper, hit, vdd)
    except (MeasureError, OSError) as error:
        sys.exit(f"pulse: {error}")
    for row in rows:
        tag = f"{row['charge']:.0f}fc"
        print(f"csa_gain_{tag}_mv_fc = {row['csa']:.4g}")
        print(f"shaper_gain_{tag}_mv_fc = {row['shaper']:.4g}")
        print(f"peaking_{tag}_us = {row['peaking']:.3g}")
        print(f"fired_{tag} = {int(row['fired'])}")


if __name__ == "__main__":
    main()
