import os
import sys
from pathlib import Path

from measure import MeasureError, find_pulses, flag_errors, pin_state, read_wrdata, rising_edges

RELEASED = 1e-6

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])

try:
    time, (hit, qdet, *pins) = read_wrdata(folder / "flags.dat", 9)
    done = pins[0]
    # done toggles in the first 20 ns of a run for the d_cosim workaround, before reset is released
    finished = [edge for edge in rising_edges(time, done, 0.5 * vdd) if edge > RELEASED]
    if not finished:
        raise MeasureError("the trim never asserted done")
    trimmed = finished[0]
    pulses = find_pulses(time, qdet, 1e-9)
    if any(start < trimmed for start, _ in pulses):
        raise MeasureError("a detector pulse comes before the end of the trim")
    edges = rising_edges(time, hit, 0.5 * vdd)
    counts = flag_errors(pulses, edges, trimmed, 2.0e-15, 8.0e-15)
    tight = flag_errors(pulses, edges, trimmed, 3.0e-15, 5.0e-15)
    code, rnd, _ = pin_state(pins, vdd)
except MeasureError as error:
    sys.exit(f"flags: {error}")

print(f"errors = {counts['errors']}")
for name in ("wrong", "missed", "extra"):
    print(f"{name} = {counts[name]}")
print(f"errors_3_5fc = {tight['errors']}")
print(f"pulses = {len(pulses)}")
print(f"trim_done_us = {trimmed * 1e6:.4g}")
print(f"code = {code}")
print(f"rnd = {rnd}")
