import os
import sys
from pathlib import Path

from measure import MeasureError, crossing_time, printed_value, read_wrdata, settle_time

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])

try:
    started_state = printed_value((folder / "started_flag.txt").read_text(), "started")
    if started_state not in (0, 1):
        raise MeasureError(f"started_flag.txt holds {started_state}, not 0 or 1")
    reference = (folder / "started.dat").read_text().split()
    if len(reference) < 4 or len(reference) % 2:
        raise MeasureError("started.dat must hold one row of scale and value pairs, the supply first")
    started = [float(word) for word in reference[1::2]]
    worst = 0.0
    for ramp in ("1us", "1ms"):
        time, (supply, *outputs) = read_wrdata(folder / f"startup_{ramp}.dat", len(started))
        start = crossing_time(time, supply, 0.9 * vdd)
        if started_state:
            settle = settle_time(time, outputs, started[1:], start)
        else:
            settle = time[-1] - (start if start is not None else 0.0)
        print(f"settle_{ramp}_us = {settle * 1e6:.4g}")
        worst = max(worst, settle)
except (MeasureError, OSError, ValueError) as error:
    sys.exit(f"startup: {error}")
if not started_state:
    print("started = 0")
print(f"settle_us = {worst * 1e6:.4g}")
